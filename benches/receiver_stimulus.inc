* Baoweave receiver testbench: supply, 50 ohm sources, clocks, pins and output loads
* The deck sets vs, rf2_phase, ripple, ramp, clocks, code1, code2, park1, park2, rsel, csel and walk_on.

.param f_rf=925e6 f_lo=915e6 t_lo={1/f_lo}

* KLU, which every transient deck selects, stopped runs with "timestep too small" on source
* branches that carry almost no current, where the default abstol of 1 pA asks for more than its
* round-off allows. 10 pA is far below any current that a figure reads.
.options abstol=1e-11

* supply, with an optional 10 MHz ripple and an optional ramp from zero
VDD vdd supply_ramp dc 0 sin(0 {ripple} 10e6 0 0 0)
VRAMP supply_ramp 0 dc {vdd} pwl(0 {ramp > 0 ? 0 : vdd} {max(ramp, 1p)} {vdd})

* antenna sources, in phase for small-signal runs
VS1 src1 0 dc 0 ac 1 sin(0 {vs} {f_rf} 0 0 0)
RS1 src1 rf1 50
VS2 src2 0 dc 0 ac 1 sin(0 {vs} {f_rf} 0 0 {rf2_phase})
RS2 src2 rf2 50

* quadrature clocks, 50 ps edges through 50 ohm, clk_q a quarter period late
* Their dc values hold the mixer in phase 0 for .op, .ac and .noise. Held clocks start a second
* late, because edges of zero height would still cut every time step to a quarter LO period.
VCI ci 0 dc {vdd} pulse(0 {vdd} {clocks > 0.5 ? 0 : 1} 50p 50p {t_lo/2-50p} {t_lo})
RCI ci clk_i 50
VCQ cq 0 dc 0 pulse(0 {vdd} {clocks > 0.5 ? t_lo/4 : 1} 50p 50p {t_lo/2-50p} {t_lo})
RCQ cq clk_q 50

* static pins
.func bit(word, index) {floor(word/pwr(2, index)) - 2*floor(word/pwr(2, index+1))}
VP1Q0 p1_q0 0 {vdd*bit(code1, 0)}
VP1Q1 p1_q1 0 {vdd*bit(code1, 1)}
VP1Q2 p1_q2 0 {vdd*bit(code1, 2)}
VP1Q3 p1_q3 0 {vdd*bit(code1, 3)}
VP1Q4 p1_q4 0 {vdd*bit(code1, 4)}
VP1Q5 p1_q5 0 {vdd*bit(code1, 5)}
VP1Q6 p1_q6 0 {vdd*bit(code1, 6)}
VP1Q7 p1_q7 0 {vdd*bit(code1, 7)}
VP2Q0 p2_q0 0 {vdd*bit(code2, 0)}
VP2Q1 p2_q1 0 {vdd*bit(code2, 1)}
VP2Q2 p2_q2 0 {vdd*bit(code2, 2)}
VP2Q3 p2_q3 0 {vdd*bit(code2, 3)}
VP2Q4 p2_q4 0 {vdd*bit(code2, 4)}
VP2Q5 p2_q5 0 {vdd*bit(code2, 5)}
VP2Q6 p2_q6 0 {vdd*bit(code2, 6)}
VP2Q7 p2_q7 0 {vdd*bit(code2, 7)}
VP1K0 p1_park0 0 {vdd*bit(park1, 0)}
VP1K1 p1_park1 0 {vdd*bit(park1, 1)}
VP1K2 p1_park2 0 {vdd*bit(park1, 2)}
VP1K3 p1_park3 0 {vdd*bit(park1, 3)}
VP2K0 p2_park0 0 {vdd*bit(park2, 0)}
VP2K1 p2_park1 0 {vdd*bit(park2, 1)}
VP2K2 p2_park2 0 {vdd*bit(park2, 2)}
VP2K3 p2_park3 0 {vdd*bit(park2, 3)}
VRS0 rsel0 0 {vdd*bit(rsel, 0)}
VRS1 rsel1 0 {vdd*bit(rsel, 1)}
VRS2 rsel2 0 {vdd*bit(rsel, 2)}
VCS0 csel0 0 {vdd*bit(csel, 0)}
VCS1 csel1 0 {vdd*bit(csel, 1)}
VCS2 csel2 0 {vdd*bit(csel, 2)}
VWALK walk 0 {vdd*walk_on}

* tester pins of the walk sequencer, through 50 ohm like the clocks
* The strobe stays low and reset stays released, unless a deck alters these sources.
VSTROBE strobe_tester 0 dc 0
RSTROBE strobe_tester strobe 50
VRESETN resetn_tester 0 dc {vdd}
RRESETN resetn_tester resetn 50

XDUT rf1 rf2 clk_i clk_q out_ip out_in out_qp out_qn
+ p1_q0 p1_q1 p1_q2 p1_q3 p1_q4 p1_q5 p1_q6 p1_q7
+ p2_q0 p2_q1 p2_q2 p2_q3 p2_q4 p2_q5 p2_q6 p2_q7
+ p1_park0 p1_park1 p1_park2 p1_park3 p2_park0 p2_park1 p2_park2 p2_park3
+ rsel0 rsel1 rsel2 csel0 csel1 csel2 walk strobe resetn vdd 0 baoweave_rx

* next stage and pads
CLIP out_ip 0 0.5p
CLIN out_in 0 0.5p
CLQP out_qp 0 0.5p
CLQN out_qn 0 0.5p
