* Quadrature clocks to four 25 % LO phases

.subckt lo_gen clk_i clk_q lo0 lo1 lo2 lo3 vdd vss

* Each polarity of each clock goes through two stages. The complement path
* starts with an always-on pass gate in place of an inverter, so both reach
* the gating one inverter late and their edges stay aligned over the corners.

* I true path
XMi_first_n i_inverted clk_i vss vss sky130_fd_pr__nfet_01v8 w=2.48 l=0.15 ad=0.7192 as=0.7192 pd=5.54 ps=5.54 $ rising true edge level with the pass gate
XMi_first_p i_inverted clk_i vdd vdd sky130_fd_pr__pfet_01v8 w=4.48 l=0.15 ad=1.2992 as=1.2992 pd=9.54 ps=9.54 $ falling true edge level with the pass gate
XMi_true_n i_true i_inverted vss vss sky130_fd_pr__nfet_01v8 w=4.48 l=0.15 ad=1.2992 as=1.2992 pd=9.54 ps=9.54 $ four NAND inputs at a fanout of 3
XMi_true_p i_true i_inverted vdd vdd sky130_fd_pr__pfet_01v8 w=8.96 l=0.15 ad=2.5984 as=2.5984 pd=18.5 ps=18.5 $ twice the NMOS for equal edges

* I complement path
XMi_pass_n clk_i vdd i_passed vss sky130_fd_pr__nfet_01v8 w=1.79 l=0.15 ad=0.5191 as=0.5191 pd=4.16 ps=4.16 $ sets the falling complement edge
XMi_pass_p clk_i vss i_passed vdd sky130_fd_pr__pfet_01v8 w=2.48 l=0.15 ad=0.7192 as=0.7192 pd=5.54 ps=5.54 $ sets the rising complement edge
XMi_complement_n i_complement i_passed vss vss sky130_fd_pr__nfet_01v8 w=4.48 l=0.15 ad=1.2992 as=1.2992 pd=9.54 ps=9.54 $ copy of the true stage
XMi_complement_p i_complement i_passed vdd vdd sky130_fd_pr__pfet_01v8 w=8.96 l=0.15 ad=2.5984 as=2.5984 pd=18.5 ps=18.5 $ copy of the true stage

* Q true path
XMq_first_n q_inverted clk_q vss vss sky130_fd_pr__nfet_01v8 w=2.48 l=0.15 ad=0.7192 as=0.7192 pd=5.54 ps=5.54 $ as the I path
XMq_first_p q_inverted clk_q vdd vdd sky130_fd_pr__pfet_01v8 w=4.48 l=0.15 ad=1.2992 as=1.2992 pd=9.54 ps=9.54 $ as the I path
XMq_true_n q_true q_inverted vss vss sky130_fd_pr__nfet_01v8 w=4.48 l=0.15 ad=1.2992 as=1.2992 pd=9.54 ps=9.54 $ as the I path
XMq_true_p q_true q_inverted vdd vdd sky130_fd_pr__pfet_01v8 w=8.96 l=0.15 ad=2.5984 as=2.5984 pd=18.5 ps=18.5 $ as the I path

* Q complement path
XMq_pass_n clk_q vdd q_passed vss sky130_fd_pr__nfet_01v8 w=1.79 l=0.15 ad=0.5191 as=0.5191 pd=4.16 ps=4.16 $ as the I path
XMq_pass_p clk_q vss q_passed vdd sky130_fd_pr__pfet_01v8 w=2.48 l=0.15 ad=0.7192 as=0.7192 pd=5.54 ps=5.54 $ as the I path
XMq_complement_n q_complement q_passed vss vss sky130_fd_pr__nfet_01v8 w=4.48 l=0.15 ad=1.2992 as=1.2992 pd=9.54 ps=9.54 $ as the I path
XMq_complement_p q_complement q_passed vdd vdd sky130_fd_pr__pfet_01v8 w=8.96 l=0.15 ad=2.5984 as=2.5984 pd=18.5 ps=18.5 $ as the I path

* Gating and drivers. Each phase has two NANDs of the same inputs, one for
* each driver gate. The pull-up NAND falls through a weak stack, so the driver
* PMOS turns on late and off early, while the pull-down NAND turns the driver
* NMOS on early. A phase thus falls before the next one rises, and the driver
* draws little crowbar current. The input that starts a phase sits next to the
* NAND output.

* lo0 = i & !q
XMg0_top up0 i_true stack0 vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ weak stack sets the late rise, 10 ps of gap at ff_hot
XMg0_bottom stack0 q_complement vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ weak stack sets the late rise
XMg0_left up0 i_true vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ turns the driver PMOS off early
XMg0_right up0 q_complement vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ turns the driver PMOS off early
XMh0_top down0 i_true down_stack0 vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ releases the driver NMOS before the PMOS turns on
XMh0_bottom down_stack0 q_complement vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ releases the driver NMOS before the PMOS turns on
XMh0_left down0 i_true vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ early fall
XMh0_right down0 q_complement vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ early fall
XMd0_n lo0 down0 vss vss sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ falls within 70 ps into 0.48 pF at ss_cold
XMd0_p lo0 up0 vdd vdd sky130_fd_pr__pfet_01v8 w=54 l=0.15 ad=15.66 as=15.66 pd=108.58 ps=108.58 $ rail at ss_cold into 315 fF of extracted line and 30 switch gates

* lo1 = i & q
XMg1_top up1 q_true stack1 vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ as lo0
XMg1_bottom stack1 i_true vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ as lo0
XMg1_left up1 q_true vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as lo0
XMg1_right up1 i_true vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as lo0
XMh1_top down1 q_true down_stack1 vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ as lo0
XMh1_bottom down_stack1 i_true vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ as lo0
XMh1_left down1 q_true vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ as lo0
XMh1_right down1 i_true vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ as lo0
XMd1_n lo1 down1 vss vss sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ as lo0
XMd1_p lo1 up1 vdd vdd sky130_fd_pr__pfet_01v8 w=54 l=0.15 ad=15.66 as=15.66 pd=108.58 ps=108.58 $ as lo0

* lo2 = !i & q
XMg2_top up2 i_complement stack2 vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ as lo0
XMg2_bottom stack2 q_true vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ as lo0
XMg2_left up2 i_complement vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as lo0
XMg2_right up2 q_true vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as lo0
XMh2_top down2 i_complement down_stack2 vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ as lo0
XMh2_bottom down_stack2 q_true vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ as lo0
XMh2_left down2 i_complement vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ as lo0
XMh2_right down2 q_true vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ as lo0
XMd2_n lo2 down2 vss vss sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ as lo0
XMd2_p lo2 up2 vdd vdd sky130_fd_pr__pfet_01v8 w=54 l=0.15 ad=15.66 as=15.66 pd=108.58 ps=108.58 $ as lo0

* lo3 = !i & !q
XMg3_top up3 q_complement stack3 vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ as lo0
XMg3_bottom stack3 i_complement vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ as lo0
XMg3_left up3 q_complement vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as lo0
XMg3_right up3 i_complement vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as lo0
XMh3_top down3 q_complement down_stack3 vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ as lo0
XMh3_bottom down_stack3 i_complement vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ as lo0
XMh3_left down3 q_complement vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ as lo0
XMh3_right down3 i_complement vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ as lo0
XMd3_n lo3 down3 vss vss sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ as lo0
XMd3_p lo3 up3 vdd vdd sky130_fd_pr__pfet_01v8 w=54 l=0.15 ad=15.66 as=15.66 pd=108.58 ps=108.58 $ as lo0
.ends
