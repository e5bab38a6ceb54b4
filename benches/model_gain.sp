Baoweave conversion gain for the model comparison, one IF period after settling
.include ../circuits/rx_path.spice
.include ../circuits/baoweave_rx.spice
.include receiver_stimulus.inc

.param vs=2m rf2_phase=0 ripple=0 ramp=0 clocks=1
.param code1=0 code2=0 park1=0 park2=0 rsel=7 csel=0 walk_on=0

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save v(out_ip) v(out_in) v(out_qp) v(out_qn) v(src1) v(src2)
tran 50p 141n
wrdata model_gain.dat v(out_ip) v(out_in) v(out_qp) v(out_qn) v(src1) v(src2)
.endc
.end
