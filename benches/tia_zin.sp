tia input impedance, transimpedance and idle current at 10 MHz
.param rk=7 ck=0 wk=0 ia=4u

* bias
XBIAS vbp_lnta vbp vbp_park vdd 0 bias_gen

Vdd vdd 0 {vdd}
Vtia vdd vdd_tia 0
Vpark vdd vdd_park 0

* codes
Vr0 rsel0 0 {vdd*(rk-2*floor(rk/2))}
Vr1 rsel1 0 {vdd*(floor(rk/2)-2*floor(rk/4))}
Vr2 rsel2 0 {vdd*floor(rk/4)}
Vc0 csel0 0 {vdd*(ck-2*floor(ck/2))}
Vc1 csel1 0 {vdd*(floor(ck/2)-2*floor(ck/4))}
Vc2 csel2 0 {vdd*floor(ck/4)}
Vw walk 0 {vdd*wk}

* 10 MHz test currents through 100 kohm, DC blocked
Vsp sp 0 sin(0 {ia*100k} 10meg)
Vsn sn 0 sin(0 {-ia*100k} 10meg)
Rsp sp bp 100k
Rsn sn bn 100k
Cbp bp inp 1u
Cbn bn inn 1u
Vsk sk 0 sin(0 {ia*100k} 10meg)
Rsk sk bk 100k
Cbk bk park 1u

Xdut inp inn outp outn rsel0 rsel1 rsel2 csel0 csel1 csel2 walk vbp vdd_tia 0 tia
Xpark park vbp_park vdd_park 0 park_bias

* next stage and wiring
Clp outp 0 0.5p
Cln outn 0 0.5p

.control
set num_threads=1
option klu
save inp inn outp outn park vsp#branch vsk#branch vtia#branch vpark#branch

* rsel 7 on the pins in both runs, so the walk run sees the forced code 0
foreach w 0 1
  * the walk run uses five times the current because its input swing is small
  let amp = 4u + 16u*$w
  alterparam wk = $w
  alterparam ia = $&amp
  reset
  tran 0.1n 400n

  * 10 MHz phasors over two whole periods, 200 to 400 ns on a 0.1 ns grid
  linearize v(inp) v(inn) v(outp) v(outn) v(park) vsp#branch vsk#branch vtia#branch vpark#branch
  let ph = 2*pi*10e6*time[2000,3999]
  let vi = v(inp)[2000,3999] - v(inn)[2000,3999]
  let vo = v(outp)[2000,3999] - v(outn)[2000,3999]
  let vk = v(park)[2000,3999]
  let ii = vsp#branch[2000,3999]
  let ik = vsk#branch[2000,3999]
  let vin = 2*sqrt(mean(vi*cos(ph))^2 + mean(vi*sin(ph))^2)
  let vout = 2*sqrt(mean(vo*cos(ph))^2 + mean(vo*sin(ph))^2)
  let vpark = 2*sqrt(mean(vk*cos(ph))^2 + mean(vk*sin(ph))^2)
  let iin = 2*sqrt(mean(ii*cos(ph))^2 + mean(ii*sin(ph))^2)
  let ipk = 2*sqrt(mean(ik*cos(ph))^2 + mean(ik*sin(ph))^2)
  if iin < 0.5*amp | iin > 1.5*amp | ipk < 0.5*amp | ipk > 1.5*amp
    echo "test current missing with walk at $w"
    let iin = 1e-15
  end

  * per summing node: half the differential voltage over the current into inp
  let zin = vin/(2*iin)
  let zt = vout/(2*iin)/1000
  let ma = 1000*mean(vtia#branch[2000,3999])
  let vcm = mean(v(inp)[2000,3999] + v(inn)[2000,3999])/2
  if $w = 0
    let zpark = vpark/ipk
    let pma = 1000*mean(vpark#branch[2000,3999])
    let vpk = mean(v(park)[2000,3999])
    let offset = 1000*abs(vpk - vcm)
    echo "zin_top_ohm = $&zin"
    echo "zt_top_kohm = $&zt"
    echo "idd_ma = $&ma"
    echo "vcm_v = $&vcm"
    echo "park_v = $&vpk"
    echo "park_offset_mv = $&offset"
    echo "park_ohm = $&zpark"
    echo "park_ma = $&pma"
  else
    echo "zin_walk_ohm = $&zin"
    echo "zt_walk_kohm = $&zt"
    echo "idd_walk_ma = $&ma"
    echo "vcm_walk_v = $&vcm"
  end
  destroy all
end
.endc
.end
