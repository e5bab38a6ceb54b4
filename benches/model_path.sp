Baoweave model block: both paths from their 50 ohm sources to the summing nodes, held at the park level
* Run 0 holds each path's summing nodes at the park level, run 1 loads them with 200 ohm, so
* each path's baseband Norton current and resistance follow. Both paths are present, because the
* LO lines of the receiver carry both arrays.
.include ../circuits/rx_path.spice
.param rload=1m vs=2m f_rf=925e6 t_lo={1/915e6}

VDD vdd 0 {vdd}
XBIAS vbp_lnta vbp_tia vbp_park vdd 0 bias_gen
XPARK park vbp_park vdd 0 park_bias
XLO clk_i clk_q lo0 lo1 lo2 lo3 vdd 0 lo_gen

* sources and clocks as in the receiver testbench
VS1 src1 0 dc 0 sin(0 {vs} {f_rf} 0 0 0)
RS1 src1 rf1 50
VS2 src2 0 dc 0 sin(0 {vs} {f_rf} 0 0 0)
RS2 src2 rf2 50
VCI ci 0 dc {vdd} pulse(0 {vdd} 0 50p 50p {t_lo/2-50p} {t_lo})
RCI ci clk_i 50
VCQ cq 0 dc 0 pulse(0 {vdd} {t_lo/4} 50p 50p {t_lo/2-50p} {t_lo})
RCQ cq clk_q 50
VCODE code0 0 0

* path 1
XESD1 rf1 vdd 0 rf_esd
XA1 rf1 lo0 lo1 lo2 lo3
+ p1s1_b0 p1s1_b1 p1s1_b2 p1s1_b3 p1s2_b0 p1s2_b1 p1s2_b2 p1s2_b3
+ p1s4_b0 p1s4_b1 p1s4_b2 p1s4_b3 p1s8_b0 p1s8_b1 p1s8_b2 p1s8_b3 vbp_lnta vdd 0 slice_array
XP1 p1s1_b0 p1s1_b1 p1s1_b2 p1s1_b3 p1s2_b0 p1s2_b1 p1s2_b2 p1s2_b3
+ p1s4_b0 p1s4_b1 p1s4_b2 p1s4_b3 p1s8_b0 p1s8_b1 p1s8_b2 p1s8_b3
+ ip1 qp1 in1 qn1 park code0 code0 code0 code0 code0 code0 code0 code0
+ code0 code0 code0 code0 vdd 0 rx_path

* path 2
XESD2 rf2 vdd 0 rf_esd
XA2 rf2 lo0 lo1 lo2 lo3
+ p2s1_b0 p2s1_b1 p2s1_b2 p2s1_b3 p2s2_b0 p2s2_b1 p2s2_b2 p2s2_b3
+ p2s4_b0 p2s4_b1 p2s4_b2 p2s4_b3 p2s8_b0 p2s8_b1 p2s8_b2 p2s8_b3 vbp_lnta vdd 0 slice_array_p2
XP2 p2s1_b0 p2s1_b1 p2s1_b2 p2s1_b3 p2s2_b0 p2s2_b1 p2s2_b2 p2s2_b3
+ p2s4_b0 p2s4_b1 p2s4_b2 p2s4_b3 p2s8_b0 p2s8_b1 p2s8_b2 p2s8_b3
+ ip2 qp2 in2 qn2 park code0 code0 code0 code0 code0 code0 code0 code0
+ code0 code0 code0 code0 vdd 0 rx_path

* summing nodes held at the park level, a bench buffer
ECM hold 0 park 0 1
RIP1 ip1 sip1 {rload}
VIP1 sip1 hold 0
RIN1 in1 sin1 {rload}
VIN1 sin1 hold 0
RIP2 ip2 sip2 {rload}
VIP2 sip2 hold 0
RIN2 in2 sin2 {rload}
VIN2 sin2 hold 0
RQP1 qp1 hold 1m
RQN1 qn1 hold 1m
RQP2 qp2 hold 1m
RQN2 qn2 hold 1m

* wiring of baoweave_rx
CWLO0 lo0 0 60f
CWLO1 lo1 0 60f
CWLO2 lo2 0 60f
CWLO3 lo3 0 60f
CWPK park 0 60f
CWRF1 rf1 0 150f
CWRF2 rf2 0 150f

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save v(rf1) v(rf2) v(src1) v(src2) i(vip1) i(vin1) i(vip2) i(vin2)
tran 50p 141n
wrdata path_short.dat v(rf1) v(rf2) v(src1) v(src2) i(vip1) i(vin1) i(vip2) i(vin2)
alterparam rload = 200
reset
tran 50p 141n
wrdata path_load.dat v(rf1) v(rf2) v(src1) v(src2) i(vip1) i(vin1) i(vip2) i(vin2)
.endc
.end
