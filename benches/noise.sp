Baoweave DSB noise figure estimate, mixer frozen in phase 0, both paths in phase at the corner code
.include ../circuits/rx_path.spice
.include ../circuits/baoweave_rx.spice
.include receiver_stimulus.inc

* ngspice has no periodic noise analysis, so this is an estimate from two .noise runs.
* F = (pi^2/8) F_rf + N_bb / (2 c^2 N_src)
*   folding factor pi^2/8: harmonic folding of RF-side noise in a 25 % four-phase mixer
*   conversion factor c = sqrt(2)/pi: differential IF current per frozen-phase current, per sideband
*   F_rf: source and RF-side devices at the summing node at 925 MHz, normal capacitors
*   N_bb, N_src: baseband devices and source resistors at the I output at 10 MHz, with the RF
*   coupling and bypass capacitors scaled by 92.5 so their reactance is that at 925 MHz
* Each device counts on the side where its noise enters. The arrays, the ESD diodes, the LO and
* the LNTA header line are RF-side, and their share of the baseband run only repeats their RF
* noise. The routers, the TIA, the park bias and their header lines are baseband, and their
* 925 MHz noise at the summing node is not downconverted RF. The bias core feeds both sides and
* is counted in both runs, which overstates the estimate slightly.
.param vs=0 rf2_phase=0 ripple=0 ramp=0 clocks=1
.param code1=0 code2=0 park1=0 park2=0 rsel=7 csel=0 walk_on=0

.control
set num_threads=1
option sparse

* RF-side terms
noise v(xdut.ip) vs1 lin 1 925meg 925meg 1
print all > noise_rf.txt

* RF capacitors scaled for the baseband runs
* An extracted array renames its devices, so baoweave_bench.noise, run as a command bench, finds
* every kit MIM below the two arrays in the netlist and puts their alter lines and the count
* scaled_capacitors in front of the print below. Run as a plain deck, that print stops the run.
print scaled_capacitors > noise_scaled.txt

* frozen-phase gain, per volt at each matched input
ac lin 1 10meg 10meg
let frozen_gain = mag(v(out_ip) - v(out_in))/0.5
print frozen_gain > noise_gain.txt

* baseband terms
noise v(out_ip, out_in) vs1 lin 1 10meg 10meg 1
print all > noise_bb.txt
.endc
.end
