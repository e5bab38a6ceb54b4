Baoweave differential supply rejection at 10 MHz, corner code, top TIA setting
.include ../circuits/rx_path.spice
.include ../circuits/baoweave_rx.spice
.include receiver_stimulus.inc

* the bench runs the deck twice, the wanted tone alone and then 10 mV of supply ripple alone
.param ripple_run=0
.param vs={ripple_run > 0.5 ? 0 : 2m} rf2_phase=0 ripple={ripple_run > 0.5 ? 10m : 0} ramp=0 clocks=1
.param code1=0 code2=0 park1=0 park2=0 rsel=7 csel=0 walk_on=0

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save v(out_ip) v(out_in) v(out_qp) v(out_qn) v(src1) v(vdd)
tran 50p 180n
wrdata psrr.dat v(out_ip) v(out_in) v(out_qp) v(out_qn) v(src1) v(vdd)
.endc
.end
