* baoweave_rx: two-element receive front end with current-domain blocker cancellation

* slice-walk sequencer, its RTL run by Icarus from the build (make cosim)
* d_cosim holds every output low until the first time step, so an operating point sees all codes
* at 0 whatever the pins say. Icarus runs only once in an ngspice process, and a
* second analysis in the same run reports mismatched port counts and keeps those low outputs.
.model walk_sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/walk_sequencer_cosim.vvp"]
+ delay=100p
.model walk_pin_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model walk_code_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

.subckt walk_logic strobe resetn walk
+ p1_q0 p1_q1 p1_q2 p1_q3 p1_q4 p1_q5 p1_q6 p1_q7
+ p2_q0 p2_q1 p2_q2 p2_q3 p2_q4 p2_q5 p2_q6 p2_q7
+ p1_park0 p1_park1 p1_park2 p1_park3 p2_park0 p2_park1 p2_park2 p2_park3
+ r1_q0 r1_q1 r1_q2 r1_q3 r1_q4 r1_q5 r1_q6 r1_q7
+ r2_q0 r2_q1 r2_q2 r2_q3 r2_q4 r2_q5 r2_q6 r2_q7
+ r1_park0 r1_park1 r1_park2 r1_park3 r2_park0 r2_park1 r2_park2 r2_park3 walk_tia

* d_cosim takes element 0 of a vector as the top bit, so every field runs from its top bit down.
AIN [ strobe resetn walk
+ p1_q7 p1_q6 p1_q5 p1_q4 p1_q3 p1_q2 p1_q1 p1_q0
+ p2_q7 p2_q6 p2_q5 p2_q4 p2_q3 p2_q2 p2_q1 p2_q0
+ p1_park3 p1_park2 p1_park1 p1_park0 p2_park3 p2_park2 p2_park1 p2_park0 ]
+ [ d_strobe d_resetn d_walk
+ d_p1_q7 d_p1_q6 d_p1_q5 d_p1_q4 d_p1_q3 d_p1_q2 d_p1_q1 d_p1_q0
+ d_p2_q7 d_p2_q6 d_p2_q5 d_p2_q4 d_p2_q3 d_p2_q2 d_p2_q1 d_p2_q0
+ d_p1_park3 d_p1_park2 d_p1_park1 d_p1_park0 d_p2_park3 d_p2_park2 d_p2_park1 d_p2_park0 ] walk_pin_in
ASEQ [ d_strobe d_resetn d_walk
+ d_p1_q7 d_p1_q6 d_p1_q5 d_p1_q4 d_p1_q3 d_p1_q2 d_p1_q1 d_p1_q0
+ d_p2_q7 d_p2_q6 d_p2_q5 d_p2_q4 d_p2_q3 d_p2_q2 d_p2_q1 d_p2_q0
+ d_p1_park3 d_p1_park2 d_p1_park1 d_p1_park0 d_p2_park3 d_p2_park2 d_p2_park1 d_p2_park0 ]
+ [ d_walk_tia
+ d_r1_q7 d_r1_q6 d_r1_q5 d_r1_q4 d_r1_q3 d_r1_q2 d_r1_q1 d_r1_q0
+ d_r2_q7 d_r2_q6 d_r2_q5 d_r2_q4 d_r2_q3 d_r2_q2 d_r2_q1 d_r2_q0
+ d_r1_park3 d_r1_park2 d_r1_park1 d_r1_park0 d_r2_park3 d_r2_park2 d_r2_park1 d_r2_park0 ] walk_sequencer

* The bridges are the logic's own output drivers into the routers' decoders and the TIA.
AOUT [ d_walk_tia
+ d_r1_q7 d_r1_q6 d_r1_q5 d_r1_q4 d_r1_q3 d_r1_q2 d_r1_q1 d_r1_q0
+ d_r2_q7 d_r2_q6 d_r2_q5 d_r2_q4 d_r2_q3 d_r2_q2 d_r2_q1 d_r2_q0
+ d_r1_park3 d_r1_park2 d_r1_park1 d_r1_park0 d_r2_park3 d_r2_park2 d_r2_park1 d_r2_park0 ]
+ [ walk_tia
+ r1_q7 r1_q6 r1_q5 r1_q4 r1_q3 r1_q2 r1_q1 r1_q0
+ r2_q7 r2_q6 r2_q5 r2_q4 r2_q3 r2_q2 r2_q1 r2_q0
+ r1_park3 r1_park2 r1_park1 r1_park0 r2_park3 r2_park2 r2_park1 r2_park0 ] walk_code_out
.ends walk_logic

.subckt baoweave_rx rf1 rf2 clk_i clk_q out_ip out_in out_qp out_qn
+ p1_q0 p1_q1 p1_q2 p1_q3 p1_q4 p1_q5 p1_q6 p1_q7
+ p2_q0 p2_q1 p2_q2 p2_q3 p2_q4 p2_q5 p2_q6 p2_q7
+ p1_park0 p1_park1 p1_park2 p1_park3 p2_park0 p2_park1 p2_park2 p2_park3
+ rsel0 rsel1 rsel2 csel0 csel1 csel2 walk strobe resetn vdd vss

* antenna pins, the supply clamp is the pad ring's
XESD1 rf1 vdd vss rf_esd
XESD2 rf2 vdd vss rf_esd

* bias and clocks
XBIAS vbp_lnta vbp_tia vbp_park vdd vss bias_gen
XLO clk_i clk_q lo0 lo1 lo2 lo3 vdd vss lo_gen

* slice-walk sequencer between the code pins and the routers
* Its own walk output, a copy of the pin, drives nothing (see the TIA's walk buffer below).
XSEQ strobe resetn walk
+ p1_q0 p1_q1 p1_q2 p1_q3 p1_q4 p1_q5 p1_q6 p1_q7
+ p2_q0 p2_q1 p2_q2 p2_q3 p2_q4 p2_q5 p2_q6 p2_q7
+ p1_park0 p1_park1 p1_park2 p1_park3 p2_park0 p2_park1 p2_park2 p2_park3
+ r1_q0 r1_q1 r1_q2 r1_q3 r1_q4 r1_q5 r1_q6 r1_q7
+ r2_q0 r2_q1 r2_q2 r2_q3 r2_q4 r2_q5 r2_q6 r2_q7
+ r1_park0 r1_park1 r1_park2 r1_park3 r2_park0 r2_park1 r2_park2 r2_park3 walk_seq walk_logic

* TIA walk buffer
* The TIA takes walk from the pin through this buffer, not from the sequencer, whose walk output
* is the pin itself. d_cosim drives nothing at an operating point, so a TIA fed by the sequencer
* entered walk mode only after it and took 300 ns to settle to the doubled current.
* minimum inverter, static pin
XMWN1 walk_b walk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMWP1 walk_b walk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* twice the first, for the gates of both TIAs
XMWN2 walk_tia walk_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMWP2 walk_tia walk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* path 1, the array that is drawn
XA1 rf1 lo0 lo1 lo2 lo3
+ p1s1_b0 p1s1_b1 p1s1_b2 p1s1_b3 p1s2_b0 p1s2_b1 p1s2_b2 p1s2_b3
+ p1s4_b0 p1s4_b1 p1s4_b2 p1s4_b3 p1s8_b0 p1s8_b1 p1s8_b2 p1s8_b3 vbp_lnta vdd vss slice_array
XP1 p1s1_b0 p1s1_b1 p1s1_b2 p1s1_b3 p1s2_b0 p1s2_b1 p1s2_b2 p1s2_b3
+ p1s4_b0 p1s4_b1 p1s4_b2 p1s4_b3 p1s8_b0 p1s8_b1 p1s8_b2 p1s8_b3
+ ip qp in qn park r1_q0 r1_q1 r1_q2 r1_q3 r1_q4 r1_q5 r1_q6 r1_q7
+ r1_park0 r1_park1 r1_park2 r1_park3 vdd vss rx_path

* path 2, schematic with the loads of path 1's extraction
XA2 rf2 lo0 lo1 lo2 lo3
+ p2s1_b0 p2s1_b1 p2s1_b2 p2s1_b3 p2s2_b0 p2s2_b1 p2s2_b2 p2s2_b3
+ p2s4_b0 p2s4_b1 p2s4_b2 p2s4_b3 p2s8_b0 p2s8_b1 p2s8_b2 p2s8_b3 vbp_lnta vdd vss slice_array_p2
XP2 p2s1_b0 p2s1_b1 p2s1_b2 p2s1_b3 p2s2_b0 p2s2_b1 p2s2_b2 p2s2_b3
+ p2s4_b0 p2s4_b1 p2s4_b2 p2s4_b3 p2s8_b0 p2s8_b1 p2s8_b2 p2s8_b3
+ ip qp in qn park r2_q0 r2_q1 r2_q2 r2_q3 r2_q4 r2_q5 r2_q6 r2_q7
+ r2_park0 r2_park1 r2_park2 r2_park3 vdd vss rx_path

* summing nodes and TIA
XTI ip in out_ip out_in rsel0 rsel1 rsel2 csel0 csel1 csel2 walk_tia vbp_tia vdd vss tia
XTQ qp qn out_qp out_qn rsel0 rsel1 rsel2 csel0 csel1 csel2 walk_tia vbp_tia vdd vss tia
XPARK park vbp_park vdd vss park_bias

* estimated wiring
CWLO0 lo0 vss 60f
CWLO1 lo1 vss 60f
CWLO2 lo2 vss 60f
CWLO3 lo3 vss 60f
CWIP ip vss 80f
CWIN in vss 80f
CWQP qp vss 80f
CWQN qn vss 80f
CWPK park vss 60f
CWRF1 rf1 vss 150f
CWRF2 rf2 vss 150f
.ends baoweave_rx
