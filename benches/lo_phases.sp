LO phase generator widths, gaps and supply current
.param tlo = {1/915e6}
.param tedge = 50p

vsup vdd 0 {vdd}
vneg vss 0 0

* quadrature clocks through 50 ohm, q a quarter period behind i
vci ci_src 0 pulse(0 {vdd} 100p {tedge} {tedge} {tlo/2 - tedge} {tlo})
vcq cq_src 0 pulse(0 {vdd} {100p + tlo/4} {tedge} {tedge} {tlo/2 - tedge} {tlo})
rci ci_src clk_i 50
rcq cq_src clk_q 50

xdut clk_i clk_q lo0 lo1 lo2 lo3 vdd vss lo_gen

* mixer gates of both paths, 30 switches of 5 um on each line
* Their sources and drains are held at 0.5 V, the TIA input common mode.
vmix mix_src 0 0.5
rmix mix_src mix 10
xsw0 mix lo0 mix vss sky130_fd_pr__nfet_01v8_lvt w=150 l=0.15 ad=43.5 as=43.5 pd=300.6 ps=300.6
xsw1 mix lo1 mix vss sky130_fd_pr__nfet_01v8_lvt w=150 l=0.15 ad=43.5 as=43.5 pd=300.6 ps=300.6
xsw2 mix lo2 mix vss sky130_fd_pr__nfet_01v8_lvt w=150 l=0.15 ad=43.5 as=43.5 pd=300.6 ps=300.6
xsw3 mix lo3 mix vss sky130_fd_pr__nfet_01v8_lvt w=150 l=0.15 ad=43.5 as=43.5 pd=300.6 ps=300.6
* both arrays' extracted LO lines, 187 fF each, and the wiring estimate of baoweave_rx
cw0 lo0 0 430f
cw1 lo1 0 430f
cw2 lo2 0 430f
cw3 lo3 0 430f

.control
set num_threads=1
save v(vdd) v(lo0) v(lo1) v(lo2) v(lo3) i(vsup)
tran 1p 7.2n 0 2p

let tlo = 1/915e6
let vh = v(vdd)[0]/2
let rise = vector(9)
let fall = vector(8)

* edges in order from the fifth period
let t = 4*tlo
foreach p 0 1
  foreach k 0 1 2 3
    let n = 4*$p + $k
    let ev = -1
    meas tran ev when v(lo$k)=$&vh rise=1 td=$&t > /dev/null
    let rise[n] = ev
    let t = ev
    let ev = -1
    meas tran ev when v(lo$k)=$&vh fall=1 td=$&t > /dev/null
    let fall[n] = ev
  end
end
let ev = -1
meas tran ev when v(lo0)=$&vh rise=1 td=$&t > /dev/null
let rise[8] = ev

* currents over the same two periods
let tfrom = rise[0]
let tto = rise[8]
let iavg = 0
meas tran iavg avg i(vsup) from=$&tfrom to=$&tto > /dev/null

* widths and gaps
let width = 1e12*(fall - rise[0,7])
let gap = 1e12*(rise[1,8] - fall)
let width0_ps = (width[0] + width[4])/2
let width1_ps = (width[1] + width[5])/2
let width2_ps = (width[2] + width[6])/2
let width3_ps = (width[3] + width[7])/2
let min_gap_ps = vecmin(gap)
let max_gap_ps = vecmax(gap)
let idd_ma = -1e3*iavg

* a missing edge leaves -1 behind
if vecmin(rise) < 0 or vecmin(fall) < 0 or iavg >= 0
  echo "lo_phases: missing edge, no figures"
  quit 1
end
echo "width0_ps = $&width0_ps"
echo "width1_ps = $&width1_ps"
echo "width2_ps = $&width2_ps"
echo "width3_ps = $&width3_ps"
echo "min_gap_ps = $&min_gap_ps"
echo "max_gap_ps = $&max_gap_ps"
echo "idd_ma = $&idd_ma"
.endc
.end
