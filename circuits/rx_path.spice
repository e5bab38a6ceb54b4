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
.ends rx_path
