bias_gen header currents, the LNTA unit current through its gate network, and supply sensitivity
.param vsup={vdd}
.param ripple=0.01
.csparam ripple={ripple}

* LNTA array as its bias line sees it
* The gate network is the array's own. Its 15 units share in and pg, and at 10 MHz the mixers leave
* them alike, so they are drawn as one inverter of 14 units beside a probe unit with its source on
* a port. We hold the input node with the units' own self-biased NMOS and feedback resistors rather
* than a source, because it is no stiff node. The PMOS current that the ripple on pg sets moves it
* by about a third of the ripple, and the 15 pF carries that back onto pg.
.subckt lnta_line_load vbp probe vdd
* antenna, 50 ohm behind the input coupling
RANT rf 0 50
XCIN in rf sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=16

* gate network, bottom plates on pgb and pg as drawn
XRB1 vbp pgb 0 sky130_fd_pr__res_high_po w=1.41 l=1
XCB vdd pgb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRB2 pgb pg 0 sky130_fd_pr__res_high_po w=0.35 l=1
XCG in pg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=8

* 15 units
XMP out pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 m=14 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMPU out pg probe vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMN out in 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 m=15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRF out in 0 sky130_fd_pr__res_high_po w=1.41 l=11.8 m=15

* mixer coupling, through the switch that is on into a summing node at its level
XCC out mix sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=15
VMIX mix 0 0.5
.ends lnta_line_load

* supply with a 10 MHz ripple from 2.6 us
Vdd vdd_dc 0 pwl(0 0 100n {vsup})
Vripple vdd vdd_dc sin(0 {ripple} 10meg 2.6u)
Vib vdd vdd_bias 0
Xbias vbp_lnta vbp_tia vbp_park vdd_bias 0 bias_gen

* path 1's and path 2's arrays on the LNTA line, the unit current read in path 1
Vunit vdd unit1 0
XL1 vbp_lnta unit1 vdd lnta_line_load
Vunit2 vdd unit2 0
XL2 vbp_lnta unit2 vdd lnta_line_load

* TIA and park header units into drains held 0.5 V below the supply
Vhold vdd drain 0.5
Vst vdd src_tia 0
XHT drain vbp_tia src_tia vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vsp vdd src_park 0
XHP drain vbp_park src_park vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* LNTA unit PMOS with its drain ramped toward the supply from 2.0 us to 2.5 us
* It hangs on the line itself, since pg sits at the line's level at DC, and adds a fifteenth of one
* array's gates.
Vramp vdd drain_ramp pwl(0 1.2 2.0u 1.2 2.5u 0.05)
Vsr vdd src_ramp 0
XHR drain_ramp vbp_lnta src_ramp vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58

* two more copies with both arrays, one with a 10 mV supply step at 1.5 us
* With both arrays the unit current still creeps up by 0.3 % after 1.3 us, so the step copy is read
* against the copy without the step, at the same time.
Vdd2 vdd2 0 pwl(0 0 100n {vsup} 1.5u {vsup} 1.501u {vsup+ripple})
Xstep lnta2 tia2 park2 vdd2 0 bias_gen
Vs2 vdd2 step_unit1 0
XS1 lnta2 step_unit1 vdd2 lnta_line_load
Vs2b vdd2 step_unit2 0
XS2 lnta2 step_unit2 vdd2 lnta_line_load
Vdd3 vdd3 0 pwl(0 0 100n {vsup})
Xflat lnta3 tia3 park3 vdd3 0 bias_gen
Vs3 vdd3 flat_unit1 0
XF1 lnta3 flat_unit1 vdd3 lnta_line_load
Vs3b vdd3 flat_unit2 0
XF2 lnta3 flat_unit2 vdd3 lnta_line_load

.control
set num_threads=1
option klu
save i(Vib) i(Vunit) i(Vst) i(Vsp) i(Vsr) i(Vs2) i(Vs3) v(drain_ramp) v(vdd) v(vbp_lnta) v(xl1.pg) v(xl1.in)
tran 0.5n 3u

* Every result starts at a value that no run gives, and a failed meas keeps it.
let i_lnta = -1
let i_tia = -1
let i_park = -1
let i_bias = -1
let i_ref = -1
let i_350 = -1
let t_sat = -1
let v_sat = -1
let i_flat = -1
let i_step = -1

* currents after settling
meas tran i_lnta avg i(Vunit) from=1.8u to=2.0u
meas tran i_tia avg i(Vst) from=1.8u to=2.0u
meas tran i_park avg i(Vsp) from=1.8u to=2.0u
meas tran i_bias avg i(Vib) from=1.8u to=2.0u

* drain headroom of the LNTA unit PMOS
let vsd = v(vdd)-v(drain_ramp)
meas tran i_ref find i(Vsr) when vsd=0.5
meas tran i_350 find i(Vsr) when vsd=0.35
let i_drop = 0.95*i_ref
meas tran t_sat when i(Vsr)=i_drop fall=1 from=2.0u
meas tran v_sat find vsd at=t_sat

* DC step
meas tran i_flat avg i(Vs3) from=2.8u to=3.0u
meas tran i_step avg i(Vs2) from=2.8u to=3.0u

* 10 MHz ripple over two periods, as phasors against the supply's
let phase = 2*pi*1e7*(time-2.6u)
let unit_sin = i(Vunit)*sin(phase)
let unit_cos = i(Vunit)*cos(phase)
let vbp_sin = v(vbp_lnta)*sin(phase)
let vbp_cos = v(vbp_lnta)*cos(phase)
let pg_sin = v(xl1.pg)*sin(phase)
let pg_cos = v(xl1.pg)*cos(phase)
let in_sin = v(xl1.in)*sin(phase)
let in_cos = v(xl1.in)*cos(phase)
let a_unit_sin = 0
let a_unit_cos = 0
let a_vbp_sin = 0
let a_vbp_cos = 0
let a_pg_sin = 0
let a_pg_cos = 0
let a_in_sin = 0
let a_in_cos = 0
meas tran a_unit_sin integ unit_sin from=2.8u to=3.0u
meas tran a_unit_cos integ unit_cos from=2.8u to=3.0u
meas tran a_vbp_sin integ vbp_sin from=2.8u to=3.0u
meas tran a_vbp_cos integ vbp_cos from=2.8u to=3.0u
meas tran a_pg_sin integ pg_sin from=2.8u to=3.0u
meas tran a_pg_cos integ pg_cos from=2.8u to=3.0u
meas tran a_in_sin integ in_sin from=2.8u to=3.0u
meas tran a_in_cos integ in_cos from=2.8u to=3.0u

* failed measures
let found = i_lnta gt 0 and i_tia gt 0 and i_park gt 0 and i_bias gt 0
let found = found and i_ref gt 0 and i_350 gt 0 and t_sat gt 0 and v_sat gt 0
let found = found and i_flat gt 0 and i_step gt 0
let found = found and a_unit_sin ne 0 and a_unit_cos ne 0 and a_vbp_sin ne 0 and a_vbp_cos ne 0
let found = found and a_pg_sin ne 0 and a_pg_cos ne 0 and a_in_sin ne 0 and a_in_cos ne 0
if found eq 0
  echo "bias: a measure found no event, no figures"
  quit 1
end

let i_lnta_ua = i_lnta*1e6
let i_tia_ua = i_tia*1e6
let i_park_ua = i_park*1e6
let idd_ua = i_bias*1e6
print i_lnta_ua i_tia_ua i_park_ua idd_ua

let header_vsd_min_mv = v_sat*1000
let header_i350_pct = 100*i_350/i_ref
print header_vsd_min_mv header_i350_pct

let i_amp = 2*sqrt(a_unit_sin^2+a_unit_cos^2)/200n
let supply_sens_pct_per_v = 100*i_amp/i_lnta/ripple
let vbp_follow_pct = 100*2*sqrt(a_vbp_sin^2+a_vbp_cos^2)/200n/ripple
let pg_follow_pct = 100*2*sqrt(a_pg_sin^2+a_pg_cos^2)/200n/ripple
let in_follow_pct = 100*2*sqrt(a_in_sin^2+a_in_cos^2)/200n/ripple
print supply_sens_pct_per_v vbp_follow_pct pg_follow_pct in_follow_pct

let supply_sens_dc_pct_per_v = 100*abs(i_step-i_flat)/i_flat/ripple
print supply_sens_dc_pct_per_v
.endc
.end
