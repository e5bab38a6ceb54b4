bias_gen header currents and supply sensitivity
.param vsup={vdd}
.param ripple=0.01
.csparam ripple={ripple}

* supply with a 10 MHz ripple from 2.3 us
Vdd vdd_dc 0 pwl(0 0 100n {vsup})
Vripple vdd vdd_dc sin(0 {ripple} 10meg 2.3u)
Vib vdd vdd_bias 0
Xbias vbp_lnta vbp_tia vbp_park vdd_bias 0 bias_gen

* TIA and park header units into drains held 0.5 V below the supply, and an LNTA unit PMOS into
* the unit's output level
Vhold vdd drain 0.5
Vout lnta_out 0 0.6
Vsl vdd src_lnta 0
XHL lnta_out vbp_lnta src_lnta vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
Vst vdd src_tia 0
XHT drain vbp_tia src_tia vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vsp vdd src_park 0
XHP drain vbp_park src_park vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* LNTA unit PMOS with its drain ramped toward the supply from 1.7 us to 2.2 us
Vramp vdd drain_ramp pwl(0 1.2 1.7u 1.2 2.2u 0.05)
Vsr vdd src_ramp 0
XHR drain_ramp vbp_lnta src_ramp vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58

* second copy for a 10 mV supply step at 1.5 us
Vdd2 vdd2 0 pwl(0 0 100n {vsup} 1.5u {vsup} 1.501u {vsup+ripple})
Xstep lnta2 tia2 park2 vdd2 0 bias_gen
Vout2 lnta_out2 0 0.6
Vs2 vdd2 src2 0
XH2 lnta_out2 lnta2 src2 vdd2 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58

.control
set num_threads=1
option klu
save i(Vib) i(Vsl) i(Vst) i(Vsp) i(Vsr) v(drain_ramp) v(vdd) i(Vs2)
tran 0.1n 2.7u

* currents after settling
meas tran i_lnta avg i(Vsl) from=1.5u to=1.7u
meas tran i_tia avg i(Vst) from=1.5u to=1.7u
meas tran i_park avg i(Vsp) from=1.5u to=1.7u
meas tran i_bias avg i(Vib) from=1.5u to=1.7u
let i_lnta_ua = i_lnta*1e6
let i_tia_ua = i_tia*1e6
let i_park_ua = i_park*1e6
let idd_ua = i_bias*1e6
print i_lnta_ua i_tia_ua i_park_ua idd_ua

* drain headroom of the LNTA unit PMOS
let vsd = v(vdd)-v(drain_ramp)
meas tran i_ref find i(Vsr) when vsd=0.5
meas tran i_350 find i(Vsr) when vsd=0.35
let i_drop = 0.95*i_ref
meas tran t_sat when i(Vsr)=i_drop fall=1 from=1.7u
meas tran v_sat find vsd at=t_sat
let header_vsd_min_mv = v_sat*1000
let header_i350_pct = 100*i_350/i_ref
print header_vsd_min_mv header_i350_pct

* 10 MHz ripple over two periods
let phase = 2*pi*1e7*(time-2.3u)
let i_sin = i(Vsl)*sin(phase)
let i_cos = i(Vsl)*cos(phase)
meas tran a_sin integ i_sin from=2.5u to=2.7u
meas tran a_cos integ i_cos from=2.5u to=2.7u
let i_amp = 2*sqrt(a_sin^2+a_cos^2)/200n
let supply_sens_pct_per_v = 100*i_amp/i_lnta/ripple
print supply_sens_pct_per_v

* DC step
meas tran i_before avg i(Vs2) from=1.3u to=1.5u
meas tran i_after avg i(Vs2) from=2.5u to=2.7u
let supply_sens_dc_pct_per_v = 100*abs(i_after-i_before)/i_before/ripple
print supply_sens_dc_pct_per_v
.endc
.end
