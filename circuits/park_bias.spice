* Park node bias, a scaled copy of one TIA half

.subckt park_bias park vbp vdd vss

* The kit scales mismatch by mult, and the m fingers of a device share one draw, so each
* multiplied device gives its finger count as mult too.

* header, 4 units for 0.2 mA
XMh vv vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* self-biased inverter at the TIA current density, 4/30 of one half
XMn park park vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=21 mult=21 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMp park park vv vv sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=16 mult=16 ad=2.9 as=2.9 pd=20.58 ps=20.58

* 4 pF decoupling as three kit units, low impedance at the LO rate
XCd park vss sky130_fd_pr__cap_mim_m3_1 w=25.75 l=25.75 m=3 mult=3

.ends park_bias
