Baoweave model block: path 1's LNTA from its antenna pin, mixer held in phase 0, blocker sweep
* A -50 dBm probe at 950 MHz rides on a 925 MHz blocker, so its current gives the desensitisation.
* Both tones fill whole periods of the 40 ns window from 20 ns.
.param vb=0 rload=1m

VDD vdd 0 {vdd}
XBIAS vbp_lnta vbp_tia vbp_park vdd 0 bias_gen

VS src 0 dc 0 sin(0 {vb} 925e6 0 0 0)
VP probe src sin(0 2m 950e6 0 0 0)
RS probe rf 50
* The ESD pair enters as its 0.23 pF, because the kit's pw2nd diode model stalls the time step at
* some blocker levels. The pin swings about 0.3 V at the top step, where the pair barely conducts.
CESD rf 0 0.23p
CWRF rf 0 150f

VLO0 lo0 0 {vdd}
VLO1 lo1 0 0
VLO2 lo2 0 0
VLO3 lo3 0 0

* every segment's phase-0 line into one node at the summing-node level
XA rf lo0 lo1 lo2 lo3 out idle idle idle out idle idle idle
+ out idle idle idle out idle idle idle vbp_lnta vdd 0 slice_array
RL out sense {rload}
VOUT sense 0 0.5
VIDLE idle 0 0.5

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save v(rf) v(src) v(probe) i(vout)

* output resistance from a second small-signal run into 100 ohm
alterparam rload = 100
reset
tran 10p 60n
wrdata lnta_load.dat v(rf) v(src) v(probe) i(vout)
alterparam rload = 1m

* step 0 has no blocker, steps 1 to 8 take it from -28 to 0 dBm available
foreach step 0 1 2 3 4 5 6 7 8
  let amplitude = ($step gt 0)*sqrt(8*50*1e-3*10^((4*$step - 32)/10))
  alterparam vb = $&amplitude
  reset
  tran 10p 60n
  wrdata lnta_{$step}.dat v(rf) v(src) v(probe) i(vout)
end
.endc
.end
