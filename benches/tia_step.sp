tia small-step response at the extreme R and C codes
.param rk=7 ck=0 wk=0 rs=167 cs=0.6p vs=1m

* bias
XBIAS vbp_lnta vbp vbp_park vdd 0 bias_gen

Vdd vdd 0 {vdd}

* codes
Vr0 rsel0 0 {vdd*(rk-2*floor(rk/2))}
Vr1 rsel1 0 {vdd*(floor(rk/2)-2*floor(rk/4))}
Vr2 rsel2 0 {vdd*floor(rk/4)}
Vc0 csel0 0 {vdd*(ck-2*floor(ck/2))}
Vc1 csel1 0 {vdd*(floor(ck/2)-2*floor(ck/4))}
Vc2 csel2 0 {vdd*floor(ck/4)}
Vw walk 0 {vdd*wk}

* mixer baseband Thevenin sources
* The 1 uF series caps keep the sources from pulling bias current out of the summing nodes.
Vsp sp 0 pwl(0 0 20n 0 20.05n {vs/2})
Vsn sn 0 pwl(0 0 20n 0 20.05n {-vs/2})
Cbp sp bp 1u
Cbn sn bn 1u
Rsp bp inp {rs}
Rsn bn inn {rs}
Csp bp inp {cs}
Csn bn inn {cs}

Xdut inp inn outp outn rsel0 rsel1 rsel2 csel0 csel1 csel2 walk vbp vdd 0 tia

* next stage and wiring
Clp outp 0 0.5p
Cln outn 0 0.5p

.control
set num_threads=1
option klu
save outp outn
let worst = 0

* runs: R code, C code, walk, source resistance and capacitance
* The walk run keeps R code 7 on the pins, so the forced code 0 is what it sees.
compose rcode values 0 0 7 7 0 0 7 7 7
compose ccode values 0 7 0 7 0 7 0 7 0
compose wcode values 0 0 0 0 0 0 0 0 1
compose rsrc values 167 167 167 167 5k 5k 5k 5k 5k
compose csrc values 0.6p 0.6p 0.6p 0.6p 20f 20f 20f 20f 20f

let k = 0
foreach run r0_c0_many r0_c7_many r7_c0_many r7_c7_many r0_c0_one r0_c7_one r7_c0_one r7_c7_one walk_c0_one
  let r = rcode[k]
  let c = ccode[k]
  let w = wcode[k]
  let s = rsrc[k]
  let q = csrc[k]

  * step sized for about 20 mV differential out
  let rf = 700 + 975*r*(1-w)
  let v = 0.02*(s + 100)/rf
  alterparam rk = $&r
  alterparam ck = $&c
  alterparam wk = $&w
  alterparam rs = $&s
  alterparam cs = $&q
  alterparam vs = $&v
  reset
  tran 10p 320n

  * overshoot on a uniform 10 ps grid
  linearize v(outp) v(outn)
  let vd = v(outp) - v(outn)
  let before = mean(vd[1000,1990])
  let final = mean(vd[29000,32000])
  let step = final - before
  if abs(step) < 5m
    echo "tia_step: run $run stepped only $&step V, no figures"
    quit 1
  end
  let norm = (vd[2000,32000] - before)/step
  let os = 100*(vecmax(norm) - 1)
  let mv = 1000*step
  echo "overshoot_$run = $&os"
  echo "step_mv_$run = $&mv"
  if os > worst
    let worst = os
  end
  destroy all
  let k = k + 1
end

echo "overshoot_pct = $&worst"
.endc
.end
