Design notes
============

These notes keep what went wrong while the receiver was built, why, and what was changed. Every
figure is a schematic simulation, at the typical corner unless a note names another. Figures of the
design as it stands come from the CI run of ``signoff run signoff/baoweave.toml`` on commit 71f9629,
or for block benches without a row from ``signoff sim signoff/baoweave.toml BENCH`` at each corner
on the same commit. Figures of a failure come from ``signoff sim`` runs of the named bench on the
intermediate design, which was then changed.

Simulation cost
---------------

The first whole-receiver deck holds about 700 MOSFETs (660 below ``baoweave_rx`` outside
``lo_gen``, 40 in ``lo_gen``). The routers take 384 of them, of which 224 are static decoder gates.

A ``tran 10p`` run, which caps the step at 10 ps, took 3,630 time points for 30 ns and 80 s of CPU,
2.6 s per simulated nanosecond. With ``tran 50p`` the simulator chose 1,738 points for the same
30 ns, and the run took 1.45 s per nanosecond, so a 280 ns transient costs about 7 minutes. That is
1.3 times the plan's 1.1 s per nanosecond. The benches use ``tran 50p`` and leave the step to the
simulator's error control.

The benches of the first whole sign-off run took 1,460 s on 8 cores. The three ``walk`` runs, about
19 CPU minutes each, were started last and set the end. Listing the longest benches first in the
configuration did not change that order. The CI run on 71f9629 took 1,305 s for the benches and
30 minutes in all.

The start-up deck first took 16 minutes of CPU for 2.2 µs. Its held clocks were pulse sources of
zero height, and their edge breakpoints still cut every step to about 27 ps. Held clocks now start
their first edge one second late, and the same deck runs in 29 s with the same result.

LNTA unit
---------

With standard-threshold PMOS the unit inverter needed 1.62 V across it for 233 µA at tt and 1.83 V
at ss and -20 °C, which leaves nothing for the header. LVT PMOS at the minimum L of 0.35 µm, 30 µm
wide against an 8 µm LVT NMOS, needs 1.37 V at tt and about 1.57 V at ss and -20 °C. The header
therefore leaves saturation at ss_cold, where the array current is set by the inverters themselves.
Wider devices lower that voltage only slowly and add input capacitance.

Input match under the notch codes
---------------------------------

The LNTA input impedance is (Rfb + ZL)/(1 + Gm·ZL), so it moves with the mixer-side load ZL. Under
the notch codes the two paths' currents cancel at the summing nodes, ZL falls, and the impedance
rises. At ff_hot the feedback resistors are at their high corner and hot, and the input capacitance
of the wide PMOS adds a reactive part. The project's own row ``input_match_notch`` holds the
return loss under the notch codes to 10 dB. Three designs were run with ``notch``, ``gain`` and
``noise`` at all three corners (``signoff sim``, schematic):

.. list-table::
   :header-rows: 1

   * - Unit Rfb, Cin
     - Notch-state Zin at ff_hot
     - Return loss, notch state, worst
     - Noise figure estimate, worst
   * - 3.3 kΩ, 20 pF
     - 86 − j59 Ω
     - 6.6 dB (ff_hot)
     - 7.7 dB (ss_cold)
   * - 2.3 kΩ, 20 pF
     - 73 − j35 Ω
     - 9.7 dB (ff_hot)
     - not run
   * - 2.0 kΩ, 30 pF
     - 67 − j26 Ω
     - 11.6 dB (ff_hot)
     - 10.4 dB (ss_cold), 9.1 dB at tt
   * - 3.3 kΩ, 30 pF
     - 87 − j57 Ω
     - 6.8 dB (ff_hot)
     - 7.7 dB (ss_cold)

A lower Rfb also lowers the LNTA output resistance, so less of its current reaches the mixer. The
gain fell by 3 dB and the noise estimate rose by about 2.5 dB, which breaks the locked noise row.
The array keeps 3.3 kΩ with a 30 pF input capacitor, and ``input_match_notch`` stays open at ff_hot.
A cure needs a mixer-side load that moves less with the code, for example a lower TIA input
impedance, rather than a lower feedback resistor.

TIA
---

- The input impedance stayed near 185 to 200 Ω at rsel = 7 however wide the pair was made. The
  LVT PMOS at L = 0.5 µm, with its drain at its gate voltage, has an intrinsic gain of only about 21,
  so the loop gain was about 40. Cross-coupled copies of the pair at a hundredth of its width now
  cancel about a third of the differential output conductance and lift the loop gain to about 60
  (135 Ω at tt in ``tia_zin``). Their latch margin, found on the block by the helper that drew
  it, is about three times their width. At ff_hot the impedance is still 205 Ω, over the 170 Ω of
  the gain budget, which the gain rows absorb.
- Single-ended AC drive read the input impedance 15 % low, because the shared header couples the
  halves. The ``tia_zin`` bench drives differentially.
- With a narrow PMOS the pair starved at ss_cold with ``walk`` high (4.3 mA against about 5.3 mA).
  A 1200 µm PMOS leaves the header 0.25 V there.
- Without the fixed 0.2 pF of Cf the one-unit step at code 0 overshot by 15 % at ss_cold. With it,
  the worst case of ``tia_step`` is 8.2 % at ss_cold (CI run).
- The transimpedance at 10 MHz is 6.98 kΩ at tt, not 7.5 kΩ, because the fixed Cf and the Miller
  capacitance of the wide pair add to about 0.7 pF across Rf.

Bias generator
--------------

- With standard PMOS in the core mirror the core gate sat at 0.24 V at ss_cold, which left the
  large NMOS no drain room. The core mirror is LVT at L = 4 µm.
- The header current moved 40 %/V with the supply because the core NMOS output resistance is poor
  in moderate inversion. Standard NMOS at L = 2 µm brought it to 23 %/V at tt (``bias``,
  ``supply_sens_dc_pct_per_v``). A cascoded core would
  do better but has no room under the line sinks at ss_cold.
- Ripple at 10 MHz reached the sink gates through the core and the sinks' drain capacitance (45 to
  68 %/V). An RC filter on each sink gate and 3.2 pF from each line to vdd brought it to 18 to 40 %/V
  (``bias``, ``supply_sens_pct_per_v``, ff_hot to ss_cold).
- Standard devices in the start-up branch started the reference only at about 1.45 V of supply.
  LVT pull-up and kick devices start it near 1 V.
- The 50 µA sink slews the LNTA line's 140 header gates and its MIM by about 1.25 V, which takes
  about 250 ns and sets the receiver's start-up time (525 to 700 ns after the ramp, CI run).

LO generator
------------

- A pass gate placed in the second stage drove the NAND inputs with slow edges at ss_cold, and the
  phase widths spread from 179 to 279 ps. The pass gate now sits in the first stage, where it only
  drives an inverter.
- The true path rose about 9 ps slower than it fell, so lo0 and lo1 came out narrower than lo2 and
  lo3. Resizing the first stage brought the spread to 2 to 5 ps.
- With small drivers the PMOS delay set the rising edge, and the gap grew from 16 ps at tt to 45 ps
  at ss_cold. A larger driver PMOS and a stronger NAND pull-up put that delay on both edges.
- The bench measures the gaps at vdd/2, which flatters ss_cold: the mixer switches turn on nearer
  1 V there. The receiver's gain bench shows the real loss.

Benches and measurements
------------------------

- At -40 dBm available the conversion gain read 42.1 dB at tt against 43.5 dB at -50 dBm, so the
  outputs were compressing. The receiver benches drive -50 dBm.
- Two ``signoff sim`` runs of one bench at different corners share a run folder, and the second
  stops with "another run is using". Each parallel run while designing gets its own ``--out``.
- The tone measurement refused a window that ended at the last time point, because it compared
  times to within 1 fs. The window may now fall short of the data by a millionth of its length.
- The LNTA step fit needs the response to settle within 0.6 ns of the step. On a test response
  with 3 GHz natural frequency and ζ = 0.4 it read 23 % against 25.4 %. At 5 GHz it reads within
  2 %, and the LNTA's own response (about 150 ps rise) settles well inside the window.
- ``tia_step`` replaced a missing step by a tiny one and printed a huge overshoot. It now stops with
  an error, so the run fails instead of printing a figure.

Netlists and decks
------------------

- A reason written on a ``+`` continuation line became part of the device line. Reasons now sit
  on a comment line above the device, or after ``$`` on the same line.
- In ngspice control scripts ``$path.$cap`` reads as one variable name. The noise deck builds
  instance names with ``{$path}.{$cap}``.
- ``meas`` in a control block prints its own ``name = value`` line, which sign-off reads as a
  figure. Only figures with a row are judged, so these extra lines do no harm.
