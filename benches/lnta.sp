Baoweave LNTA block: supply current and transconductance into a short, mixer held in phase 0
VDD vdd 0 {vdd}
VDDA vdda 0 {vdd}
XBIAS vbp_lnta vbp_tia vbp_park vdd 0 bias_gen

* -50 dBm available at 925 MHz from 50 ohm
VS src 0 dc 0 sin(0 2m 925e6 0 0 0)
RS src rf 50

VLO0 lo0 0 {vdd}
VLO1 lo1 0 0
VLO2 lo2 0 0
VLO3 lo3 0 0

* each segment's phase-0 output into a source at the summing-node level
XA rf lo0 lo1 lo2 lo3 s1 idle idle idle s2 idle idle idle
+ s4 idle idle idle s8 idle idle idle vbp_lnta vdda 0 slice_array
VB1 s1 0 0.5
VB2 s2 0 0.5
VB4 s4 0 0.5
VB8 s8 0 0.5
VIDLE idle 0 0.5

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save v(rf) v(src) v(xa.in) i(vdda) i(vdd) i(vb1) i(vb2) i(vb4) i(vb8)
tran 5p 60n
meas tran idd_a avg i(vdda) from=20n to=60n
let idd_ma = -idd_a*1000
print idd_ma
wrdata lnta.dat v(rf) v(src) v(xa.in) i(vb1) i(vb2) i(vb4) i(vb8)

* array current at both ends of the low supply step, same corner and temperature
* The bias generator and the held LO phase move with the array, as on the chip.
alter vdd dc = 1.8
alter vdda dc = 1.8
alter vlo0 dc = 1.8
tran 5p 40n
meas tran idd_1v80_a avg i(vdda) from=20n to=40n
set idd_1v80 = $&idd_1v80_a
alter vdd dc = 1.62
alter vdda dc = 1.62
alter vlo0 dc = 1.62
tran 5p 40n
meas tran idd_1v62_a avg i(vdda) from=20n to=40n
let idd_1v80_ma = -$idd_1v80*1000
let idd_1v62_ma = -idd_1v62_a*1000
let current_low_supply_pct = 100*idd_1v62_a/$idd_1v80
print idd_1v80_ma idd_1v62_ma current_low_supply_pct
.endc
.end
