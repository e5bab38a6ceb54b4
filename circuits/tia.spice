* Pseudo-differential inverter TIA with Rf and Cf banks

.subckt tia inp inn outp outn rsel0 rsel1 rsel2 csel0 csel1 csel2 walk vbp vdd vss

* The kit scales mismatch by mult, and the m fingers of a device share one draw, so each
* multiplied device gives its finger count as mult too.

* header, 60 units for 2 x 1.5 mA
XMh vv vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=60 mult=60 ad=2.9 as=2.9 pd=20.58 ps=20.58
* walk header, 60 more units to double the pair current
XMhw vv hgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=60 mult=60 ad=2.9 as=2.9 pd=20.58 ps=20.58

* walk header gate
* minimum-size logic, static
XMwp walkb walk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMwn walkb walk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 1 um pull-up and transmission gate, they only charge the header gates
XMgu hgate walk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgp hgate walkb vbp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgn hgate walk vbp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* inverter pair
* NMOS 1600 um puts the trip point near 0.53 V at 1.43 mA (about 20 S/A)
* PMOS 1200 um leaves the header 0.25 V at ss, 1.62 V, -20 C with walk high
XMnp outn inp vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=160 mult=160 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMpp outn inp vv vv sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=120 mult=120 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMnn outp inn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=160 mult=160 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMpn outp inn vv vv sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=120 mult=120 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output conductance cancellation
* Cross-coupled copies of the pair at one hundredth of its width cancel about a third of the
* differential output conductance, which takes the loop gain at code 7 from about 40 to 60.
* They must stay well below the output conductance, or the pair latches.
XMcnp outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMcpp outn outp vv vv sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMcnn outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMcpn outp outn vv vv sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* R code gates
* A high gate shorts its segment, so walk forces code 0. Minimum-size static NAND.
XMa0p rg0 rsel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMb0p rg0 walkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMa0n rg0 rsel0 x0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMb0n x0 walkb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMa1p rg1 rsel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMb1p rg1 walkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMa1n rg1 rsel1 x1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMb1n x1 walkb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMa2p rg2 rsel2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMb2p rg2 walkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMa2n rg2 rsel2 x2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMb2n x2 walkb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Rf bank, inp side
* 0.5 kohm base and seven 1 kohm units, 7.5 kohm at code 7
XR0p outn ap1 vss sky130_fd_pr__res_high_po w=1.41 l=0.96
XR1p ap1 ap2 vss sky130_fd_pr__res_high_po w=1.41 l=3.13
XR2p ap2 ap3 vss sky130_fd_pr__res_high_po w=1.41 l=3.13
XR3p ap3 ap4 vss sky130_fd_pr__res_high_po w=1.41 l=3.13
XR4p ap4 ap5 vss sky130_fd_pr__res_high_po w=1.41 l=3.13
XR5p ap5 ap6 vss sky130_fd_pr__res_high_po w=1.41 l=3.13
XR6p ap6 ap7 vss sky130_fd_pr__res_high_po w=1.41 l=3.13
XR7p ap7 inp vss sky130_fd_pr__res_high_po w=1.41 l=3.13
* switches scale with their segment, 3 % of the step at tt and 5 % at ss and -20 C
XS0p ap1 rg0 ap2 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XS1p ap2 rg1 ap4 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XS2p ap4 rg2 inp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Rf bank, inn side
XR0n outp an1 vss sky130_fd_pr__res_high_po w=1.41 l=0.96
XR1n an1 an2 vss sky130_fd_pr__res_high_po w=1.41 l=3.13
XR2n an2 an3 vss sky130_fd_pr__res_high_po w=1.41 l=3.13
XR3n an3 an4 vss sky130_fd_pr__res_high_po w=1.41 l=3.13
XR4n an4 an5 vss sky130_fd_pr__res_high_po w=1.41 l=3.13
XR5n an5 an6 vss sky130_fd_pr__res_high_po w=1.41 l=3.13
XR6n an6 an7 vss sky130_fd_pr__res_high_po w=1.41 l=3.13
XR7n an7 inn vss sky130_fd_pr__res_high_po w=1.41 l=3.13
XS0n an1 rg0 an2 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XS1n an2 rg1 an4 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XS2n an4 rg2 inn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Cf bank, inp side
* The fixed 0.2 pF is sized for a one-unit source at code 0, where the feedback factor is
* highest. It holds that step to 9 % overshoot at ss and -20 C, against 15 % without it.
XCmp outn inp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
* binary 0.2, 0.4 and 0.8 pF
XC0p outn cp0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC1p outn cp1 sky130_fd_pr__cap_mim_m3_1 w=10 l=20
XC2p outn cp2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* switch resistance a fifth of the cap reactance at 300 MHz
XT0p cp0 csel0 inp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1p cp1 csel1 inp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2p cp2 csel2 inp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Cf bank, inn side
XCmn outp inn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC0n outp cn0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC1n outp cn1 sky130_fd_pr__cap_mim_m3_1 w=10 l=20
XC2n outp cn2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XT0n cn0 csel0 inn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1n cn1 csel1 inn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2n cn2 csel2 inn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* summing node caps, 2 pF as two kit units each, for a low impedance at the LO rate
XCsp inp vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 m=2 mult=2
XCsn inn vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 m=2 mult=2

.ends tia
