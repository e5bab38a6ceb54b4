Baoweave conversion gain and power, both paths in phase at the corner code, top TIA setting
.include ../circuits/rx_path.spice
.include ../circuits/baoweave_rx.spice
.include receiver_stimulus.inc

* -50 dBm available at each input, in phase
.param vs=2m rf2_phase=0 ripple=0 ramp=0 clocks=1
.param code1=0 code2=0 park1=0 park2=0 rsel=7 csel=0 walk_on=0

* power over 91 whole LO periods after settling
.csparam power_stop={40n + 91*t_lo}

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save v(out_ip) v(out_in) v(out_qp) v(out_qn) v(rf1) v(rf2) v(src1) v(src2) v(vdd) i(vdd)
* one IF period after settling, and half an LO period more for the LO-period average of the tones
tran 50p 141n
let supply_power = -v(vdd)*i(vdd)
meas tran power_w avg supply_power from=40n to=$&power_stop
let power_mw = power_w*1000
print power_mw
wrdata gain.dat v(out_ip) v(out_in) v(out_qp) v(out_qn) v(rf1) v(rf2) v(src1) v(src2)
.endc
.end
