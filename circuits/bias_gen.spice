* Constant-gm bias for the PMOS headers

.subckt bias_gen vbp_lnta vbp_tia vbp_park vdd vss

* core
* about 1 uA per square, moderate inversion like the inverters, L = 2 for output resistance
XMN1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
* four times MN1 sets the constant-gm ratio
XMN2 vp vn vr vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=40 ad=1.45 as=1.45 pd=10.58 ps=10.58
* LVT with L = 4 leaves MN2 about 0.5 V of drain room at 1.62 V and -20 C
XMP1 vn vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP2 vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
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

* lnta line
* 21 kohm into the sink gate plus 1.8 pF is a 2 MHz low pass against core ripple and drain feedthrough
XRL vn gate_lnta vss sky130_fd_pr__res_high_po w=0.35 l=20
XCGL gate_lnta vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* twice MN1
XMNL vbp_lnta gate_lnta vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
* one header unit as the diode, so the line copies the header exactly
XMPL vbp_lnta vbp_lnta vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 3.2 pF holds the gate to vdd at 10 MHz
XCL vbp_lnta vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* tia line
XRT vn gate_tia vss sky130_fd_pr__res_high_po w=0.35 l=20
XCGT gate_tia vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XMNT vbp_tia gate_tia vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPT vbp_tia vbp_tia vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCT vbp_tia vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* park line
XRP vn gate_park vss sky130_fd_pr__res_high_po w=0.35 l=20
XCGP gate_park vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XMNP vbp_park gate_park vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPP vbp_park vbp_park vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCPK vbp_park vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=40

.ends bias_gen
