Baoweave supply power with the LO running, both paths in phase at the corner code, no input
.include ../circuits/rx_path.spice
.include ../circuits/baoweave_rx.spice
.include receiver_stimulus.inc

.param vs=0 rf2_phase=0 ripple=0 ramp=0 clocks=1
.param code1=0 code2=0 park1=0 park2=0 rsel=7 csel=0 walk_on=0

.control
set num_threads=1
option klu
save v(vdd) i(vdd)
tran 50p 30n
let supply_power = -v(vdd)*i(vdd)

* ten LO periods once the mixers have settled
meas tran power_w avg supply_power from=19.07n to=30n
let power_mw = power_w*1000
print power_mw
.endc
.end
