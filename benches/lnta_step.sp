Baoweave LNTA small-step response into its mixer, router and TIA load, mixer held in phase 0
.include ../circuits/rx_path.spice

VDD vdd 0 {vdd}
XBIAS vbp_lnta vbp_tia vbp_park vdd 0 bias_gen

* 2 mV step from the 50 ohm source, 50 ps edge
VS src 0 pwl(0 0 10n 0 10.05n 2m)
RS src rf 50

* mixer held in phase 0 by static LO levels
VLO0 lo0 0 {vdd}
VLO1 lo1 0 0
VLO2 lo2 0 0
VLO3 lo3 0 0

XA rf lo0 lo1 lo2 lo3 s1_b0 s1_b1 s1_b2 s1_b3 s2_b0 s2_b1 s2_b2 s2_b3
+ s4_b0 s4_b1 s4_b2 s4_b3 s8_b0 s8_b1 s8_b2 s8_b3 vbp_lnta vdd 0 slice_array
XP s1_b0 s1_b1 s1_b2 s1_b3 s2_b0 s2_b1 s2_b2 s2_b3 s4_b0 s4_b1 s4_b2 s4_b3 s8_b0 s8_b1 s8_b2 s8_b3
+ ip qp in qn park code0 code0 code0 code0 code0 code0 code0 code0 code0 code0 code0 code0 vdd 0 rx_path
VCODE code0 0 0
XTI ip in out_ip out_in top top top code0 code0 code0 code0 vbp_tia vdd 0 tia
XTQ qp qn out_qp out_qn top top top code0 code0 code0 code0 vbp_tia vdd 0 tia
VTOP top 0 {vdd}
XPARK park vbp_park vdd 0 park_bias
CLIP out_ip 0 0.5p
CLIN out_in 0 0.5p
CLQP out_qp 0 0.5p
CLQN out_qn 0 0.5p

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save v(xa.xu1.out)
tran 2p 13n 8n 2p
wrdata lnta_step.dat v(xa.xu1.out)
.endc
.end
