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

* The bench runs this deck once for each analysis, each in an ngspice process of its own: RF-side
* terms (1), frozen-phase gain (2), baseband terms (3), and the symmetric cross-check's gain (4)
* and baseband terms (5). The sequencer's Icarus run serves only the first analysis of a process,
* and a second one has hung there.
.param analysis=1
.csparam analysis={analysis}

* Symmetric cross-check. In the frozen phase one summing node of each TIA sees both paths and its
* partner only capacitance, which turns the TIA header's common-mode noise differential. The
* cross-check puts each half on one path: path 2's routers in I- (quadrant 2) and its input
* inverted, so the paths still add at the output. d_cosim drives no code at an operating point,
* so baoweave_bench.noise ties path 2's router code inputs to quadrant 2 in the run's own copy of
* baoweave_rx. The RF-side factor stays that of the in-phase run, because an inverted path 2
* would cancel the noise that both arrays share (LNTA line, LO), which adds like the signal in phase.

.control
set num_threads=1
option sparse

* RF-side terms
if analysis = 1
  noise v(xdut.ip) vs1 lin 1 925meg 925meg 1
  print all > noise_rf.txt
end

* RF capacitors scaled for the baseband runs
* An extracted array renames its devices, so baoweave_bench.noise, run as a command bench, finds
* every kit MIM below the two arrays in the netlist and puts their alter lines and the count
* scaled_capacitors in front of the print below. Run as a plain deck, that print stops the run.
if analysis > 1
  print scaled_capacitors > noise_scaled.txt
end

* path 2 inverted for the cross-check
if analysis > 3
  alter @vs2[acphase] = 180
end

* frozen-phase gain, per volt at each matched input
if analysis = 2 or analysis = 4
  ac lin 1 10meg 10meg
  let frozen_gain = mag(v(out_ip) - v(out_in))/0.5
  print frozen_gain > noise_gain.txt
end

* baseband terms
if analysis = 3 or analysis = 5
  noise v(out_ip, out_in) vs1 lin 1 10meg 10meg 1
  print all > noise_bb.txt
end
.endc
.end
