Baoweave supply leak by domain, 10 MHz ripple on one supply domain at a time, corner code
.include ../circuits/rx_path.spice
.include ../circuits/baoweave_rx.spice
.include receiver_stimulus.inc

* The bench sets the wanted tone or the ripple of each run. A domain's ripple source sits in the
* run's copy of baoweave_rx, and the main supply then stays quiet.
.param vs=0 ripple=0
.param rf2_phase=0 ramp=0 clocks=1
.param code1=0 code2=0 park1=0 park2=0 rsel=7 csel=0 walk_on=0

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save v(out_ip) v(out_in) v(out_qp) v(out_qn) v(src1) v(vdd)
* one IF period after settling, and half an LO period more for the LO-period average
tran 50p 181n
wrdata psrr_split.dat v(out_ip) v(out_in) v(out_qp) v(out_qn) v(src1) v(vdd)
.endc
.end
