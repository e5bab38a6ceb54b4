* slice_array: 15 LNTA unit slices with their mixers, segments of 1, 2, 4 and 8 units

.subckt slice_unit in pg lo0 lo1 lo2 lo3 b0 b1 b2 b3 vdd vss
* split-gate inverter LNTA
* NMOS self-biased through the feedback resistor, carries what the PMOS sets
XMN out in vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* current source from the bias line, and gm at RF through the gate coupling
XMP out pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
* 3.0 kohm, 200 ohm per path, holds the match at ff_hot with the ESD diodes in place; lower costs noise
* 1.41 um is a width the kit draws, and wider than 0.69 um for unit-to-unit matching
XRF out in vss sky130_fd_pr__res_high_po w=1.41 l=11.8
* coupling to the mixer
* 1 pF, 170 ohm per unit at 915 MHz, small against the baseband load
XCC out mix sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 4-phase passive mixer
* about 500 ohm on, small against the 5 kohm unit source resistance
XS0 mix lo0 b0 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS1 mix lo1 b1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS2 mix lo2 b2 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS3 mix lo3 b3 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends slice_unit

.subckt slice_array rf lo0 lo1 lo2 lo3
+ s1_b0 s1_b1 s1_b2 s1_b3 s2_b0 s2_b1 s2_b2 s2_b3
+ s4_b0 s4_b1 s4_b2 s4_b3 s8_b0 s8_b1 s8_b2 s8_b3 vbp vdd vss
* input coupling
* 29 pF from 16 kit units, 6 ohm at 925 MHz in series with a capacitive input
* The bottom plate (met3) faces the pin, where its 0.2 pF to substrate joins the ESD and pad
* capacitance that the match is tuned with, and the LNTA gates see only the top plate.
XCIN in rf sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=16

* PMOS gate coupling
* 15 pF from 8 kit units against about 1.3 pF of PMOS gates, so pg carries about 94 % of in
* The bottom plate (met3) faces pg, where its 0.1 pF to substrate costs under 1 % of the PMOS
* drive, and leaves the input node and its match alone.
XCG in pg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=8

* PMOS gate bias
* Two RC sections from vbp, with pgb held to vdd between them, keep this path's RF on pg out of
* the shared bias line and the other path's gates.
* pg carries some 25 pF with the input's Miller swing and must follow the line within the
* start-up time, so the resistors are small. The one on pg is a shunt at the input through the
* gate capacitor, and at 2 kohm it costs about 0.1 dB of noise figure, at 0.5 kohm about 0.4 dB.
XRB1 vbp pgb vss sky130_fd_pr__res_high_po w=1.41 l=1
* bottom plate on pgb, top plate on vdd
XCB vdd pgb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRB2 pgb pg vss sky130_fd_pr__res_high_po w=0.35 l=1

* supply decoupling
* 11 pF from 6 kit units, returns the PMOS RF current
XCD vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6

* segment 1
XU1 in pg lo0 lo1 lo2 lo3 s1_b0 s1_b1 s1_b2 s1_b3 vdd vss slice_unit
* segment 2
XU2 in pg lo0 lo1 lo2 lo3 s2_b0 s2_b1 s2_b2 s2_b3 vdd vss slice_unit
XU3 in pg lo0 lo1 lo2 lo3 s2_b0 s2_b1 s2_b2 s2_b3 vdd vss slice_unit
* segment 4
XU4 in pg lo0 lo1 lo2 lo3 s4_b0 s4_b1 s4_b2 s4_b3 vdd vss slice_unit
XU5 in pg lo0 lo1 lo2 lo3 s4_b0 s4_b1 s4_b2 s4_b3 vdd vss slice_unit
XU6 in pg lo0 lo1 lo2 lo3 s4_b0 s4_b1 s4_b2 s4_b3 vdd vss slice_unit
XU7 in pg lo0 lo1 lo2 lo3 s4_b0 s4_b1 s4_b2 s4_b3 vdd vss slice_unit
* segment 8
XU8 in pg lo0 lo1 lo2 lo3 s8_b0 s8_b1 s8_b2 s8_b3 vdd vss slice_unit
XU9 in pg lo0 lo1 lo2 lo3 s8_b0 s8_b1 s8_b2 s8_b3 vdd vss slice_unit
XU10 in pg lo0 lo1 lo2 lo3 s8_b0 s8_b1 s8_b2 s8_b3 vdd vss slice_unit
XU11 in pg lo0 lo1 lo2 lo3 s8_b0 s8_b1 s8_b2 s8_b3 vdd vss slice_unit
XU12 in pg lo0 lo1 lo2 lo3 s8_b0 s8_b1 s8_b2 s8_b3 vdd vss slice_unit
XU13 in pg lo0 lo1 lo2 lo3 s8_b0 s8_b1 s8_b2 s8_b3 vdd vss slice_unit
XU14 in pg lo0 lo1 lo2 lo3 s8_b0 s8_b1 s8_b2 s8_b3 vdd vss slice_unit
XU15 in pg lo0 lo1 lo2 lo3 s8_b0 s8_b1 s8_b2 s8_b3 vdd vss slice_unit

.ends slice_array
