Baoweave differential supply rejection at 10 MHz, corner code, top TIA setting
.include ../circuits/rx_path.spice
.include ../circuits/baoweave_rx.spice
.include receiver_stimulus.inc

* 10 mV of supply ripple from the start, the wanted tone from 141 ns
.param vs=2m rf2_phase=0 ripple=10m ramp=0 clocks=1
.param code1=0 code2=0 park1=0 park2=0 rsel=7 csel=0 walk_on=0

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
* The shared stimulus starts its antenna tones at zero, so alter gives them their delay. The ripple
* window ends at 140 ns and half an LO period, before the tone starts.
alter @vs1[sin] = [ 0 2m 925e6 141n 0 0 ]
alter @vs2[sin] = [ 0 2m 925e6 141n 0 0 ]
save v(out_ip) v(out_in) v(out_qp) v(out_qn) v(src1) v(vdd)
* the wanted window from 171 ns, one IF period and half an LO period
tran 50p 272n
wrdata psrr.dat v(out_ip) v(out_in) v(out_qp) v(out_qn) v(src1) v(vdd)
.endc
.end
