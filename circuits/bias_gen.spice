* Constant-gm bias for the LNTA PMOS and the TIA and park headers

.subckt bias_gen vbp_lnta vbp_tia vbp_park vdd vss

* The kit scales mismatch by mult, and the m fingers of a device share one draw, so each
* multiplied device gives its finger count as mult too.

* core
* about 1 uA per square, moderate inversion like the inverters, L = 2 for output resistance
XMN1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=10 mult=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
* four times MN1 sets the constant-gm ratio
XMN2 vp vn vr vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=40 mult=40 ad=1.45 as=1.45 pd=10.58 ps=10.58
* LVT with L = 4 leaves MN2 about 0.5 V of drain room at 1.62 V and -20 C
XMP1 vn vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP2 vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* about 2.2 kohm sets 27 uA in the core and 50 uA per header unit at tt
XR1 vr vss vss sky130_fd_pr__res_high_po w=1.41 l=8.3
* 0.8 pF each, core ripple at 10 MHz
XCN vn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCP vp vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* start-up
* long LVT pull-up, 0.7 to 1.7 uA once the core runs
XMS1 st vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* sinks many times the pull-up current at the running vn
XMS2 st vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* LVT so that the kick begins near 1 V of supply
XMS3 vp st vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* header gate filters
* In the frozen mixer phase a header's common-mode noise turns differential at the TIA, so the TIA
* and park lines are low-pass filtered after their diodes, with the capacitor to vdd so that the gates follow
* the supply. The time constant runs from 95 ns at ss_cold to 147 ns at ff_hot, set mostly by
* the MIM corners, for 15 to 19 dB at 10 MHz.
* Through its resistor the line current would take about 300 ns to pull a filter down from vdd at
* power-up, so an NMOS discharges it until a sense copy of a header unit (of the replica, on the
* LNTA line) outruns a pull-down from vn, and then sits with 0 V on its gate.

* lnta line
* A replica inverter of a quarter unit, with the unit's own ground-referenced drain, is servoed to
* the reference current by a small amplifier, so the line copies the unit PMOS at the unit's drain
* voltage. A diode-connected replica would hold its drain at its gate voltage, and the unit's
* extra 0.18 V of drain voltage at 1.8 V against 1.62 V would then show up as 8 % more current.
* 21 kohm into the reference sink's gate against drain feedthrough
* The LNTA and park lines keep 0.2 pF here. Each picofarad on vn slows the core's last approach,
* which set the start-up time at ff_hot with 1.62 V. The LNTA line's noise reaches the outputs
* only at RF, and the park line's reaches none.
XRL vn gate_lnta vss sky130_fd_pr__res_high_po w=0.35 l=20
XCGL gate_lnta vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* reference, 2.6 times MN1, 71 uA at tt into a quarter of the unit NMOS, 4.25 mA a path
* It is sunk from the filtered vn and turned by a long PMOS mirror, which keeps vp unloaded.
XMNS lnta_turn gate_lnta vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=26 mult=26 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPD lnta_turn lnta_turn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPI lnta_ref lnta_turn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNR lnta_ref lnta_ref vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* replica inverter, a quarter of the unit's PMOS and NMOS, its NMOS self-biased like the unit's
XMPL lnta_replica vbp_lnta vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.35 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMND lnta_replica lnta_replica vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* amplifier, LVT pair in weak inversion for tail room at 1.62 V and -20 C
XMA1 lnta_mirror lnta_replica lnta_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMA2 vbp_lnta lnta_ref lnta_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* mirror load, LVT so that its diode sits near the output's level, for a small systematic offset
XMA3 lnta_mirror lnta_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMA4 vbp_lnta lnta_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* tail, 36 short devices straight from vn
* The line carries about 50 pF with both arrays' gate capacitors, which is the loop's dominant
* pole, and the tail current sets how fast it slews at power-up. Fed from vn itself, the tail is
* on as soon as the core is, and its short L keeps the load on vn to 0.15 pF.
XMNL lnta_tail vn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=36 mult=36 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 1.8 pF of the line's own, so that it holds still without the arrays
XCLF vbp_lnta vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* start-up pull-down, a tenth of the replica against 2 uA
XMLS lnta_sense vbp_lnta vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.35 ad=0.22 as=0.22 pd=2.08 ps=2.08
XMLL lnta_sense vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLIP lnta_kick lnta_sense vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLIN lnta_kick lnta_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLK vbp_lnta lnta_kick vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tia line
XRT vn gate_tia vss sky130_fd_pr__res_high_po w=0.35 l=20
XCGT gate_tia vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* four times MN1 into two header units, which halves the line's noise at the headers
XMNT tia_diode gate_tia vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=40 mult=40 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPT tia_diode tia_diode vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 2.6 kohm and 38 pF after the 1.3 kohm diode, about 8 dB more at 10 MHz than half that resistor,
* which held the noise estimate at ss_cold to 8.7 dB
XRTF tia_diode vbp_tia vss sky130_fd_pr__res_high_po w=1.41 l=10
XCTF vbp_tia vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=21 mult=21
* start-up pull-down, a fifth of a header unit against 85 % of its final current
* Released that late, it leaves the slower filter a short final approach at power-up.
XMTS tia_sense vbp_tia vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTL tia_sense vn vss vss sky130_fd_pr__nfet_01v8 w=17 l=2 ad=4.93 as=4.93 pd=34.58 ps=34.58
XMTIP tia_kick tia_sense vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTIN tia_kick tia_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTK vbp_tia tia_kick vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* park line
* The park node's noise reaches no output, so the line runs at half a header unit's current.
XRP vn gate_park vss sky130_fd_pr__res_high_po w=0.35 l=20
XCGP gate_park vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMNP vbp_park gate_park vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=10 mult=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
* half a header unit, whose narrow width leaves the park header 4 to 6 % below the other lines
XMPP vbp_park vbp_park vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 3.2 pF as two kit units
XCPK vbp_park vdd sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3 m=2 mult=2

.ends bias_gen
