Baoweave start-up, supply ramp from zero in 200 ns with the clocks held low
.include ../circuits/rx_path.spice
.include ../circuits/baoweave_rx.spice
.include receiver_stimulus.inc

.param vs=0 rf2_phase=0 ripple=0 ramp=200n clocks=0
.param code1=0 code2=0 park1=0 park2=0 rsel=7 csel=0 walk_on=0

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save v(xdut.vbp_lnta) v(xdut.vbp_tia) v(xdut.xa1.pg) v(xdut.xa2.pg) v(xdut.xa1.in) v(xdut.ip) v(xdut.park) v(out_ip) v(out_qn)
tran 1n 2.2u uic
wrdata startup.dat v(xdut.vbp_lnta) v(xdut.vbp_tia) v(xdut.xa1.pg) v(xdut.xa2.pg) v(xdut.xa1.in) v(xdut.ip) v(xdut.park) v(out_ip) v(out_qn)
.endc
.end
