* Quadrature clocks to four 25 % LO phases

.subckt lo_gen clk_i clk_q lo0 lo1 lo2 lo3 vdd vss

* Each polarity of each clock goes through two stages. The complement path
* starts with an always-on pass gate in place of an inverter, so both reach
* the gating one inverter late and their edges stay aligned over the corners.

* I true path
XMi_first_n i_inverted clk_i vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ rising true edge level with the pass gate
XMi_first_p i_inverted clk_i vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ falling true edge level with the pass gate
XMi_true_n i_true i_inverted vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two NAND inputs at a fanout of 4
XMi_true_p i_true i_inverted vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice the NMOS for equal edges

* I complement path
XMi_pass_n clk_i vdd i_passed vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ sets the falling complement edge
XMi_pass_p clk_i vss i_passed vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ sets the rising complement edge
XMi_complement_n i_complement i_passed vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the true stage
XMi_complement_p i_complement i_passed vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ copy of the true stage

* Q true path
XMq_first_n q_inverted clk_q vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ as the I path
XMq_first_p q_inverted clk_q vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the I path
XMq_true_n q_true q_inverted vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the I path
XMq_true_p q_true q_inverted vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as the I path

* Q complement path
XMq_pass_n clk_q vdd q_passed vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ as the I path
XMq_pass_p clk_q vss q_passed vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ as the I path
XMq_complement_n q_complement q_passed vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the I path
XMq_complement_p q_complement q_passed vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as the I path

* Gating and drivers. The non-overlap comes from skew: a phase rises through
* the slow NAND stack and the driver PMOS, and falls through the fast NAND
* PMOS and the driver NMOS, so it falls about 10 ps before the next one rises
* at tt. The input that starts a phase sits next to the NAND output.

* lo0 = i & !q
XMg0_top nand0 i_true stack0 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ stack sets the late rise
XMg0_bottom stack0 q_complement vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ stack sets the late rise
XMg0_left nand0 i_true vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ strong pull-up for the early fall
XMg0_right nand0 q_complement vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ strong pull-up for the early fall
XMd0_n lo0 nand0 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ twice the first cut, for the extracted LO lines (0.43 pF with both arrays) at ss_cold
XMd0_p lo0 nand0 vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.15 ad=20.88 as=20.88 pd=144.6 ps=144.6 $ twice the first cut, as the NMOS

* lo1 = i & q
XMg1_top nand1 q_true stack1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as lo0
XMg1_bottom stack1 i_true vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as lo0
XMg1_left nand1 q_true vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as lo0
XMg1_right nand1 i_true vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as lo0
XMd1_n lo1 nand1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as lo0
XMd1_p lo1 nand1 vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.15 ad=20.88 as=20.88 pd=144.6 ps=144.6 $ as lo0

* lo2 = !i & q
XMg2_top nand2 i_complement stack2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as lo0
XMg2_bottom stack2 q_true vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as lo0
XMg2_left nand2 i_complement vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as lo0
XMg2_right nand2 q_true vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as lo0
XMd2_n lo2 nand2 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as lo0
XMd2_p lo2 nand2 vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.15 ad=20.88 as=20.88 pd=144.6 ps=144.6 $ as lo0

* lo3 = !i & !q
XMg3_top nand3 q_complement stack3 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as lo0
XMg3_bottom stack3 i_complement vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as lo0
XMg3_left nand3 q_complement vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as lo0
XMg3_right nand3 i_complement vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as lo0
XMd3_n lo3 nand3 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as lo0
XMd3_p lo3 nand3 vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.15 ad=20.88 as=20.88 pd=144.6 ps=144.6 $ as lo0

.ends
