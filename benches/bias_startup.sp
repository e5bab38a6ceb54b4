bias_gen start-up from a supply ramp
.param vsup={vdd}

Vdd vdd 0 pwl(0 0 1u {vsup})
Xbias vbp_lnta vbp_tia vbp_park vdd 0 bias_gen

* loads: the 30 LNTA unit PMOS of both arrays at the unit's output level, and the TIA headers with
* the walk headers on
Vhold vdd drain 0.5
Vout lnta_out 0 0.6
Vsl vdd src_lnta 0
XHL lnta_out vbp_lnta src_lnta vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
XHLR lnta_out vbp_lnta vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 m=29 ad=8.7 as=8.7 pd=60.58 ps=60.58
XHT drain vbp_tia vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=240 ad=2.9 as=2.9 pd=20.58 ps=20.58
XHP drain vbp_park vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
option klu
save i(Vsl) xbias.st
tran 1n 3u

meas tran i_final avg i(Vsl) from=2.8u to=3u
meas tran i_peak max i(Vsl) from=0 to=3u
meas tran v_start avg xbias.st from=2.8u to=3u

* a reference that never starts leaves the floor uncrossed, so the measure fails
let i_low = 0.98*i_final
if i_low < 25u
  let i_low = 25u
end
meas tran t_low when i(Vsl)=i_low cross=last
let t_settle = t_low
let i_high = 1.02*i_final
if i_peak > i_high
  meas tran t_high when i(Vsl)=i_high cross=last
  if t_high > t_settle
    let t_settle = t_high
  end
end

let settle_ns = t_settle*1e9
let i_final_ua = i_final*1e6
let start_node_mv = v_start*1000
print settle_ns i_final_ua start_node_mv
.endc
.end
