Baoweave slice walk, each segment of path 1 alone in I+, every other segment parked
.include ../circuits/rx_path.spice
.include ../circuits/baoweave_rx.spice
.include receiver_stimulus.inc

* -50 dBm available at each input; walk high with the R code pins left at the top setting
.param vs=2m rf2_phase=0 ripple=0 ramp=0 clocks=1
.param segment=0
.param code1=0 code2=0 park1={15 - pwr(2, segment)} park2=15 rsel=7 csel=0 walk_on=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out_ip) v(out_in)

tran 50p 180n
wrdata walk1.dat v(out_ip) v(out_in)
alterparam segment=1
reset
tran 50p 180n
wrdata walk2.dat v(out_ip) v(out_in)
alterparam segment=2
reset
tran 50p 180n
wrdata walk4.dat v(out_ip) v(out_in)
alterparam segment=3
reset
tran 50p 180n
wrdata walk8.dat v(out_ip) v(out_in)
.endc
.end
