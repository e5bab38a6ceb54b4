LO phase generator widths, gaps and supply current
.param tlo = {1/915e6}
.param tedge = 50p
.param line = 315f

vsup vdd 0 {vdd}
vneg vss 0 0

* quadrature clocks through 50 ohm, q a quarter period behind i
vci ci_src 0 pulse(0 {vdd} 100p {tedge} {tedge} {tlo/2 - tedge} {tlo})
vcq cq_src 0 pulse(0 {vdd} {100p + tlo/4} {tedge} {tedge} {tlo/2 - tedge} {tlo})
rci ci_src clk_i 50
rcq cq_src clk_q 50

xdut clk_i clk_q lo0 lo1 lo2 lo3 vdd vss lo_gen

* summing-node common mode
* The bias runs from its own source, so vsup carries the LO generator alone.
vbias vdd_bias 0 {vdd}
xbias vbp_lnta vbp_tia vbp_park vdd_bias 0 bias_gen
xsum sum vbp_park vdd_bias 0 park_bias
xreference reference vbp_park vdd_bias 0 park_bias

* switch turn-on level
* A diode-connected mixer switch on the quiet copy, at 0.1 uA per square, sets the gate level
* where the switches start to conduct.
ithreshold vdd_bias turn_on 2u
xdiode turn_on turn_on reference 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* mixer gates of both paths, 30 switches of 3 um on each line
xsw0 sum lo0 sum 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 m=30 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsw1 sum lo1 sum 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 m=30 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsw2 sum lo2 sum 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 m=30 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsw3 sum lo3 sum 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 m=30 ad=0.87 as=0.87 pd=6.58 ps=6.58
* both arrays' LO tracks, 127 fF each in the extraction of the redrawn array, and the 60 fF
* wiring estimate of baoweave_rx
cw0 lo0 0 {line}
cw1 lo1 0 {line}
cw2 lo2 0 {line}
cw3 lo3 0 {line}

.control
set num_threads=1
option klu
save v(vdd) v(lo0) v(lo1) v(lo2) v(lo3) v(turn_on) v(sum) i(vsup)
tran 1p 7.2n 0 2p

let tlo = 1/915e6
let supply = v(vdd)[0]
let window = 4*tlo
let rise = vector(9)
let fall = vector(8)
let missing = 0

* turn-on level, steady over the run
meas tran turn_on_v avg v(turn_on) from=$&window to=7.2n > /dev/null
meas tran turn_on_low min v(turn_on) from=$&window to=7.2n > /dev/null
meas tran turn_on_high max v(turn_on) from=$&window to=7.2n > /dev/null
meas tran sum_v avg v(sum) from=$&window to=7.2n > /dev/null
if turn_on_high - turn_on_low > 5m or turn_on_v < 0.3 or turn_on_v > supply - 0.2
  echo "lo_phases: turn-on level not steady or out of range, no figures"
  quit 1
end

* widths and gaps at mid-supply first, then at the turn-on level
let levels = vector(2)
let levels[0] = supply/2
let levels[1] = turn_on_v
let min_gaps = vector(2)
let max_gaps = vector(2)
let widths = vector(4)
foreach which 0 1
  let level = levels[$which]

  * edges in order from the fifth period
  let t = window
  foreach p 0 1
    foreach k 0 1 2 3
      let n = 4*$p + $k
      let ev = -1
      meas tran ev when v(lo$k)=$&level rise=1 td=$&t > /dev/null
      let rise[n] = ev
      let t = ev
      let ev = -1
      meas tran ev when v(lo$k)=$&level fall=1 td=$&t > /dev/null
      let fall[n] = ev
    end
  end
  let ev = -1
  meas tran ev when v(lo0)=$&level rise=1 td=$&t > /dev/null
  let rise[8] = ev

  * A failed meas keeps the old value, so an edge that repeats the one before is missing too.
  if vecmin(rise) < 0 or vecmin(fall) < 0 or vecmin(fall - rise[0,7]) <= 0 or vecmin(rise[1,8] - rise[0,7]) <= 0
    let missing = 1
  end
  let width = 1e12*(fall - rise[0,7])
  let gap = 1e12*(rise[1,8] - fall)
  let min_gaps[$which] = vecmin(gap)
  let max_gaps[$which] = vecmax(gap)
end

* current and peak over the last two periods
let tfrom = rise[0]
let tto = rise[8]
let iavg = 0
meas tran iavg avg i(vsup) from=$&tfrom to=$&tto > /dev/null
let peaks = vector(4)
foreach k 0 1 2 3
  let pk = -1
  meas tran pk max v(lo$k) from=$&tfrom to=$&tto > /dev/null
  let peaks[$k] = pk
end

if missing > 0 or iavg >= 0
  echo "lo_phases: missing edge, no figures"
  quit 1
end
let width0_ps = (width[0] + width[4])/2
let width1_ps = (width[1] + width[5])/2
let width2_ps = (width[2] + width[6])/2
let width3_ps = (width[3] + width[7])/2
let min_gap_ps = min_gaps[1]
let max_gap_ps = max_gaps[1]
let min_gap_mid_ps = min_gaps[0]
let max_gap_mid_ps = max_gaps[0]
let peak_v = vecmin(peaks)
let idd_ma = -1e3*iavg
echo "turn_on_v = $&turn_on_v"
echo "summing_v = $&sum_v"
echo "peak_v = $&peak_v"
echo "width0_ps = $&width0_ps"
echo "width1_ps = $&width1_ps"
echo "width2_ps = $&width2_ps"
echo "width3_ps = $&width3_ps"
echo "min_gap_ps = $&min_gap_ps"
echo "max_gap_ps = $&max_gap_ps"
echo "min_gap_mid_ps = $&min_gap_mid_ps"
echo "max_gap_mid_ps = $&max_gap_mid_ps"
echo "idd_ma = $&idd_ma"
.endc
.end
