* slice_array: 15 LNTA unit slices with their mixers, segments of 1, 2, 4 and 8 units

.subckt slice_unit in lo0 lo1 lo2 lo3 b0 b1 b2 b3 vddv vss
* inverter LNTA
* 233 uA near moderate inversion, unit gm about 3.9 mS with the PMOS
XMN out in vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* wide enough for 1.37 V of vddv at tt, small enough for the input capacitance
XMP out in vddv vddv sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
* 3.0 kohm, 200 ohm per path, holds the match at ff_hot with the ESD diodes in place; lower costs noise
* 1.41 um is a width the kit draws, and wider than 0.69 um for unit-to-unit matching
XRF out in vss sky130_fd_pr__res_high_po w=1.41 l=11.8
* coupling to the mixer
* 1 pF, 170 ohm per unit at 915 MHz, small against the baseband load
XCC out mix sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 4-phase passive mixer
* about 300 ohm on, small against the 5 kohm unit source resistance
XS0 mix lo0 b0 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XS1 mix lo1 b1 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XS2 mix lo2 b2 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XS3 mix lo3 b3 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends slice_unit

.subckt slice_array rf lo0 lo1 lo2 lo3
+ s1_b0 s1_b1 s1_b2 s1_b3 s2_b0 s2_b1 s2_b2 s2_b3
+ s4_b0 s4_b1 s4_b2 s4_b3 s8_b0 s8_b1 s8_b2 s8_b3 vbp vdd vss
* input coupling and header
* 29 pF from 16 kit units, 6 ohm at 925 MHz in series with a capacitive input
* The bottom plate (met3) faces the pin, where its 0.2 pF to substrate joins the ESD and pad
* capacitance that the match is tuned with, and the LNTA gates see only the top plate.
XCIN in rf sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=16
* 70 header units, 3.5 mA for the 15 slices
XH vddv vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=70 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 11 pF from 6 kit units, returns the PMOS RF current below the 48 ohm of the PMOS halves
XCD vddv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6

* segment 1
XU1 in lo0 lo1 lo2 lo3 s1_b0 s1_b1 s1_b2 s1_b3 vddv vss slice_unit
* segment 2
XU2 in lo0 lo1 lo2 lo3 s2_b0 s2_b1 s2_b2 s2_b3 vddv vss slice_unit
XU3 in lo0 lo1 lo2 lo3 s2_b0 s2_b1 s2_b2 s2_b3 vddv vss slice_unit
* segment 4
XU4 in lo0 lo1 lo2 lo3 s4_b0 s4_b1 s4_b2 s4_b3 vddv vss slice_unit
XU5 in lo0 lo1 lo2 lo3 s4_b0 s4_b1 s4_b2 s4_b3 vddv vss slice_unit
XU6 in lo0 lo1 lo2 lo3 s4_b0 s4_b1 s4_b2 s4_b3 vddv vss slice_unit
XU7 in lo0 lo1 lo2 lo3 s4_b0 s4_b1 s4_b2 s4_b3 vddv vss slice_unit
* segment 8
XU8 in lo0 lo1 lo2 lo3 s8_b0 s8_b1 s8_b2 s8_b3 vddv vss slice_unit
XU9 in lo0 lo1 lo2 lo3 s8_b0 s8_b1 s8_b2 s8_b3 vddv vss slice_unit
XU10 in lo0 lo1 lo2 lo3 s8_b0 s8_b1 s8_b2 s8_b3 vddv vss slice_unit
XU11 in lo0 lo1 lo2 lo3 s8_b0 s8_b1 s8_b2 s8_b3 vddv vss slice_unit
XU12 in lo0 lo1 lo2 lo3 s8_b0 s8_b1 s8_b2 s8_b3 vddv vss slice_unit
XU13 in lo0 lo1 lo2 lo3 s8_b0 s8_b1 s8_b2 s8_b3 vddv vss slice_unit
XU14 in lo0 lo1 lo2 lo3 s8_b0 s8_b1 s8_b2 s8_b3 vddv vss slice_unit
XU15 in lo0 lo1 lo2 lo3 s8_b0 s8_b1 s8_b2 s8_b3 vddv vss slice_unit

.ends slice_array
