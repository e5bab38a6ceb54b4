Baoweave DSB noise figure estimate, mixer frozen in phase 0, both paths in phase at the corner code
.include ../circuits/rx_path.spice
.include ../circuits/baoweave_rx.spice
.include receiver_stimulus.inc

* ngspice has no periodic noise analysis, so this is an estimate from two .noise runs.
* F = (pi^2/8) F_rf + N_bb / (2 c^2 N_src)
*   folding factor pi^2/8: harmonic folding of RF-side noise in a 25 % four-phase mixer
*   conversion factor c = sqrt(2)/pi: differential IF current per frozen-phase current, per sideband
*   F_rf: source and RF-side device noise at the summing node at 925 MHz, normal capacitors
*   N_bb, N_src: baseband devices and source resistors at the I output at 10 MHz, with the RF
*   coupling and bypass capacitors scaled by 92.5 so their reactance is that at 925 MHz
.param vs=0 rf2_phase=0 ripple=0 ramp=0 clocks=1
.param code1=0 code2=0 park1=0 park2=0 rsel=7 csel=0 walk_on=0

.control
set num_threads=1
option sparse

* RF-side terms
noise v(xdut.ip) vs1 lin 1 925meg 925meg 1
print all > noise_rf.txt

* RF capacitors scaled for the baseband runs
foreach path xa1 xa2
  foreach cap xcin xcd xu1.xcc xu2.xcc xu3.xcc xu4.xcc xu5.xcc xu6.xcc xu7.xcc xu8.xcc xu9.xcc xu10.xcc xu11.xcc xu12.xcc xu13.xcc xu14.xcc xu15.xcc
    set capacitor = @c.xdut.{$path}.{$cap}.c1[capacitance]
    let value = $capacitor
    alter $capacitor = value*92.5
  end
end

* frozen-phase gain, per volt at each matched input
ac lin 1 10meg 10meg
let frozen_gain = mag(v(out_ip) - v(out_in))/0.5
print frozen_gain > noise_gain.txt

* baseband terms
noise v(out_ip, out_in) vs1 lin 1 10meg 10meg 1
print all > noise_bb.txt
.endc
.end
