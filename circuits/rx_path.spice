* rx_path: the four quadrant routers of one path and their wiring to the summing nodes

.subckt rx_path s1_b0 s1_b1 s1_b2 s1_b3 s2_b0 s2_b1 s2_b2 s2_b3
+ s4_b0 s4_b1 s4_b2 s4_b3 s8_b0 s8_b1 s8_b2 s8_b3
+ ip qp in qn park q0 q1 q2 q3 q4 q5 q6 q7 park0 park1 park2 park3 vdd vss
XR1 s1_b0 s1_b1 s1_b2 s1_b3 ip qp in qn park q0 q1 park0 vdd vss quadrant_router units=1
XR2 s2_b0 s2_b1 s2_b2 s2_b3 ip qp in qn park q2 q3 park1 vdd vss quadrant_router units=2
XR4 s4_b0 s4_b1 s4_b2 s4_b3 ip qp in qn park q4 q5 park2 vdd vss quadrant_router units=4
XR8 s8_b0 s8_b1 s8_b2 s8_b3 ip qp in qn park q6 q7 park3 vdd vss quadrant_router units=8

* estimated wiring, array to router
CW10 s1_b0 vss 15f
CW11 s1_b1 vss 15f
CW12 s1_b2 vss 15f
CW13 s1_b3 vss 15f
CW20 s2_b0 vss 20f
CW21 s2_b1 vss 20f
CW22 s2_b2 vss 20f
CW23 s2_b3 vss 20f
CW40 s4_b0 vss 30f
CW41 s4_b1 vss 30f
CW42 s4_b2 vss 30f
CW43 s4_b3 vss 30f
CW80 s8_b0 vss 50f
CW81 s8_b1 vss 50f
CW82 s8_b2 vss 50f
CW83 s8_b3 vss 50f
* hold capacitance, in proportion to the segment's units
* Each unit's mixer holds its baseband charge on its segment's line between LO phases, so the line
* must carry the same capacitance for every unit it serves. The drawn array's lines carry
* 155, 163, 175 and 193 fF on average (extraction of commit 4e8fa39) plus the wiring above, which
* is 170 fF a unit on segment 1 and only 30 fF a unit on segment 8; without these MIMs the 8-unit
* segment read 12.8 % low in slice walk at ss_cold (signoff sim on c516b34, path 1 extracted). They
* bring every line to 170 fF a unit. Bottom plates to vss. C = 2.0 fF/um2 and 0.15 fF/um of edge at tt.
* tests/test_hold_caps.py holds them to path 2's loads table, so a redrawn array fails it until
* they are resized.
* segment 2, 158 fF a line
XCB20 s2_b0 vss sky130_fd_pr__cap_mim_m3_1 w=8.75 l=8.75
XCB21 s2_b1 vss sky130_fd_pr__cap_mim_m3_1 w=8.75 l=8.75
XCB22 s2_b2 vss sky130_fd_pr__cap_mim_m3_1 w=8.75 l=8.75
XCB23 s2_b3 vss sky130_fd_pr__cap_mim_m3_1 w=8.75 l=8.75
* segment 4, 477 fF a line
XCB40 s4_b0 vss sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3
XCB41 s4_b1 vss sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3
XCB42 s4_b2 vss sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3
XCB43 s4_b3 vss sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3
* segment 8, 1120 fF a line
XCB80 s8_b0 vss sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5
XCB81 s8_b1 vss sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5
XCB82 s8_b2 vss sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5
XCB83 s8_b3 vss sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5
.ends rx_path
