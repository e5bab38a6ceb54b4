Design notes
============

These notes keep what went wrong while the receiver was built, why, and what was changed. Figures
are at the typical corner unless a note names another, and each says whether it comes from the
schematic or from path 1's extracted array. The sections up to "Netlists and decks" describe the
first circuits, and their figures come from the CI run of ``signoff run signoff/baoweave.toml`` on
commit 71f9629 (schematic), or for block benches without a row from ``signoff sim`` at each corner
on the same commit. The later sections name their own runs. Figures of a failure come from
``signoff sim`` runs of the named bench on the intermediate design, which was then changed.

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
  (135 Ω at tt in ``tia_zin``). Their latch margin, found in a block bench of the TIA alone,
  is about three times their width. At ff_hot the impedance is still 205 Ω, over the 170 Ω of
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
- The bench measured the gaps at vdd/2, which flatters ss_cold, where the mixer switches turn on
  nearer 1.3 V, and ff_hot, where they turn on below vdd/2. It now measures them at the switches'
  turn-on level (see "Power and headroom" below).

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

Kit devices in the array
------------------------

The first array used a res_high_po 1 µm wide for the unit feedback resistor, which the kit neither
draws nor extracts. It is now 1.41 µm wide, the widest of the kit's widths that keeps the unit
small, and the wider of the two candidates for unit-to-unit matching. Its value moved from 3.3 kΩ
to 3.0 kΩ for the match (below).

MIM capacitors above 30 × 30 µm are not kit devices either. The input capacitor is 16 units of
30 × 30 µm (29 pF) and the array's decoupling 6 units (11 pF), in the schematic as ``m=``
arrays and in the layout as blocks of units. The same split was made in ``tia``, ``park_bias`` and
``bias_gen``. The input capacitor's bottom plate (met3) faces the antenna pin. Its 0.22 pF to
substrate (``signoff extract`` of commit fe9dbfb) then joins the ESD and pad capacitance, which the match has to
carry anyway, and the LNTA gates see only the top plate. Moving the plate to the gate side gives
the same match within a few tenths of an ohm, because the 6 Ω of the capacitor separates the two
nodes.

ESD at the antenna pins
-----------------------

Each antenna pin has a primary diode pair in ``rf_esd``: an N+/p-well diode to vss
(100 µm², five stripes) and a P+/n-well diode to vdd (160 µm², four stripes), 0.23 pF together at
the grounded pin. The supply clamp is the pad ring's. Note that the kit's P+/n-well model gave
about 100 times its junction capacitance in ``.ac`` at some areas (45, 60, 90 and 120 µm²) and
the expected value at the areas beside them. The sizes used were checked over 0 to 1.98 V of bias.

With the diodes and the plate in place the in-phase return loss at ff_hot fell from 10.9 dB to
9.75 dB on path 2 (``gain``, schematic, on the working design after commit d8d2e6c). The pin's
capacitance is in parallel with the LNTA's input resistance, and at ff_hot that resistance is
highest, because the feedback resistors are at their high corner and the constant-gm bias lowers
Gm with them. The match improves as the parallel resistance falls. Three designs were run:

.. list-table::
   :header-rows: 1

   * - Design
     - Return loss at ff_hot, path 2
     - Noise figure estimate, ss_cold, 85 °C
   * - 3.3 kΩ, LNTA line at 2 × MN1
     - 9.75 dB (``gain``, schematic)
     - not run with the ESD diodes
   * - 3.3 kΩ, LNTA line at 2.5 × MN1
     - 10.7 dB (150 ns match deck, schematic), 9.46 dB (``gain``, extracted, after the bias
       line filters)
     - 8.39 dB (extracted)
   * - 3.0 kΩ, LNTA line at 2.5 × MN1
     - 10.9 dB (150 ns match deck, schematic)
     - 8.74 dB (schematic), 8.91 dB (extracted)

The 150 ns match deck is the gain deck cut to 60 RF periods after the 80 ns of settling, on
scratch copies of the circuits. The extracted figures come from ``signoff sim`` on commit d294022.
A 2.9 kΩ resistor reached 11.5 dB but put the noise estimate at ss_cold to 9.5 dB. The array
keeps 3.0 kΩ, and the LNTA line runs at 2.5 times MN1, which costs 4.4 mW at tt (36 mW in all).
A further 12 % of LNTA current bought only 0.06 dB of noise and was not kept.

Noise estimate and the bias lines
---------------------------------

The first estimate filed the bias generator with the RF side, so in the baseband run its noise
was counted nowhere. Recounted from the same ``.noise`` output with the TIA and park lines at
baseband, the first circuits gave 13.9 to 16.0 dB against the 9 dB row, and 96 % of the baseband
factor at ss_cold came from the bias generator (the TIA line's sink, its gate resistor and its
diode). In the frozen mixer phase one summing node sees the LNTAs and its partner only
capacitance, so the common-mode noise of the TIA header turns differential.

The fix is at the source. The TIA line runs at twice the current into two header units, which
halves its noise at the headers, and a filter of 1.3 kΩ and 38 pF follows its diode, with the
capacitor to vdd. Its time constant is 95 ns at ss_cold and 147 ns at ff_hot (15 to 19 dB at
10 MHz), within the 150 ns that start-up allows. The LNTA line has a smaller filter, and the park
line runs at half current, because its noise reaches no output. Each filter has a pull-down that
discharges it at power-up until a sense copy of a header unit outruns a pull-down from the core,
because the line current alone took about 300 ns to pull a filter down from vdd.

The estimate counts every device on the side where its noise enters. The arrays, the ESD diodes,
the LO and the LNTA header line are RF-side. The routers, the TIA, the park bias and their header
lines are baseband. The bias core feeds both sides and counts in both runs, which overstates the
estimate slightly. A first version of the new count took every device into the RF run as well,
which counted the TIA and the routers twice (their 925 MHz noise at the summing node added 0.87
to the RF factor at ss_cold) and read 9.0 to 9.2 dB there.

.. list-table::
   :header-rows: 1

   * - Corner, -20 / 85 °C
     - First circuits, bias at RF only
     - First circuits, recounted
     - Now, extracted array
   * - tt
     - 6.31 / 6.72 dB
     - 14.62 / 14.60 dB
     - 7.43 / 7.72 dB
   * - ss_cold
     - 7.33 / 7.56 dB
     - 15.99 / 15.86 dB
     - 8.84 / 8.91 dB
   * - ff_hot
     - 6.15 / 6.65 dB
     - 13.90 / 14.13 dB
     - 6.86 / 7.29 dB

The first two columns are schematic runs of ``noise`` on the circuits of commit d8d2e6c with the ESD
and path 2 loads added, the last column ``signoff sim`` on commit c516b34 (path 1 extracted). The ss_cold margin is
0.09 dB. Without any bias noise the estimate at ss_cold would sit near 8.2 dB, so the
architecture's 7 dB target is out of reach at that corner. Noise is an estimate from ``.noise``.

Start-up
--------

The filters first ran start-up past 1 µs (1.05 to 1.39 µs), because the line current slewed tens
of picofarads through about 1.2 V. The pull-downs cut that. At ff_hot with 1.62 V the receiver
then settled in 1061 ns. The last node was the TIA header line, which followed a slow final
approach of the bias core, and each picofarad on the core's gate node slowed it. The LNTA and park
lines' sink-gate capacitors went from 1.8 pF to 0.2 pF, which costs no counted noise, and the LNTA
filter from 18 pF to 9 pF. Start-up at ff_hot is now 860 ns at 1.98 V and 905 ns at 1.62 V
(extracted, ``signoff sim`` on commit d294022). The project row ``startup_low_supply`` keeps the
1.62 V case.

LO drivers and the extracted LO lines
-------------------------------------

Each LO line carries 187 fF inside the drawn array, because it runs the full row past every unit
between grounded shields, and path 2 carries the same from the extraction. With the wiring
estimate of ``baoweave_rx`` that is about 0.43 pF a line, against about 0.25 pF on the schematic.
The first clean-clone CI run with path 1 extracted (commit 0818dce, stopped before its end) showed
the receiver dead at ss_cold: the conversion gain was -24.9 dB, the notch 11.5 dB and the supply
rejection 20.8 dB, while tt and ff_hot held (41.1 and 42.2 dB of gain). The 25 % pulses reached
only 1.17 V into the real LO lines at ss_cold, against 1.48 V with the schematic array. With the
switch sources at the 0.58 V summing node the LVT switches then barely conducted. The LO bench had
its own 100 fF load a line and did not see it, and the LNTA block bench (34 mS at ss_cold) holds the
mixer in one phase with static levels. Every device of ``lo_gen`` is now twice as wide, which keeps
its edge timing, and ``lo_phases`` loads each line with 430 fF. Its smallest gap is then 14.7 to
31.3 ps over the three corners at both supply ends. The receiver's gain at ss_cold came back to
36.6 dB and its supply rejection to 58.2 dB (``signoff sim`` on commit c516b34). The wider drivers
and the heavier lines cost 3.3 mW at tt, which leaves the power at 39.3 mW against the 40 mW row.
That margin, the 0.09 dB of the noise estimate at ss_cold and the 0.6 dB of the match at ff_hot
are the thinnest in the design, and all three trade against the LNTA current. The match
at ff_hot was later lost to the segment lines' hold capacitors (see the slice walk below).

The drawn slice array
---------------------

``layout/slice_array.py`` draws the array with klayout.db. The devices come from the kit's Magic
generators, written in batch into ``build/layout``. The units sit in a 3 × 5 grid inside a ring of
20 dummy slices::

    s8 s8 s4 s8 s8
    s4 s2 s1 s2 s4
    s8 s8 s4 s8 s8

The 1-unit slice is in the centre, and every other segment takes pairs that are symmetric about
the centre point and both axes, so all four segments share one centroid and linear gradients in x
and y cancel. Every unit is drawn in the same orientation, without mirroring. The dummy ring gives
every real unit the same neighbours for etch, wells and MIM plates. Every LO line and segment
output runs the full row past every unit, and each unit reaches its track through stubs of the same
length that cross the whole channel, with only the via choosing the track. In the extraction of
commit fe9dbfb the four LO lines carry 187 to 190 fF and the outputs within a segment agree to about 3.5 %. Grounded shields
between the LO tracks give every line the same neighbours. The coupling capacitors sit over the
channel and cover every track alike. The input trunk runs between the supply trunks, which cut its
coupling to lo0 from 7.0 fF to 1.3 fF.

DRC and LVS failures on the way:

- The 30 µm MIM units of the input and decoupling capacitors were stacked 0.4 µm apart (KLayout
  capm.2a, Magic capm.2a, 15 and 60 errors). They now sit at a 31 µm pitch on one met3 plate.
- The decoupling plates sat 0.7 µm above the top dummy row's plates (capm.2b, capm.11). The gap is
  now 2.5 µm.
- Each unit's via island to the coupling capacitor's top plate sat 0.52 µm from its bottom plate,
  where 1.2 µm is needed (capm.2b_a). It is now centred in the 3.14 µm gap between the plates.
- The analog configuration first listed the router, TIA, bias and park blocks as cells, and the
  array's row was then judged on the schematic only. They now come in through ``[spice] include``.
- The step measurement looked for ``v(xa.xu1.out)``, which an extracted array flattens to
  ``v(xa.xu1_out)``. It now reads either.

The first extracted array made a 280 ns receiver transient take about three times as long as the
schematic. In a 40 ns cut of the gain deck the extracted array took 163 s, the schematic 75 s, the
extracted array without its 280 shorted dummy transistors 80 s, and with its 44 floating tracks
tied to vss 106 s. The dummies now keep every shape of a unit but the three transistor cells (the
nearest real transistor is a unit pitch away), and the tracks of the dummy rows are tied to vss.

Magic adds about 0.09 fF/µm² of plate overlap on top of each MIM's own value, 4.6 % more
capacitance (1.32 pF across the input capacitor, 45 fF across each coupling capacitor). It looks
like the tool counting the plates twice rather than a drawing fault. Path 2 carries the same
amounts, so the two paths stay alike.

The array is 74,836 µm² (``slice_array.area_um2``). A picture of it is in
``doc/slice_array_layout.png``, made by ``make layout-png``.

Path 2's loads
--------------

Path 2 keeps the array's schematic under the name ``slice_array_p2``, with loads taken from path
1's extraction. ``make p2-loads`` runs ``signoff extract``, and ``tools/extracted_loads.py`` sums
each net's capacitance: the array nets, the capacitance the extraction adds across the input
capacitor, and for each segment the mean output, mixer and coupling-capacitor loads of its units.
Coupling between two nets counts on both as a load to vss. ``tools/path2_netlist.py`` then writes
``circuits/slice_array_p2.spice`` from the schematic and the table. The table
``circuits/slice_array_p2.loads`` names the commit of its extraction. The segment outputs carry
152 to 202 fF each inside the array, because every track runs the full row.

Crossed corners
---------------

``make crossed-corners`` runs each block's shortest bench at twelve crossings of the
specification's ranges, on a copy of the commit, and writes ``doc/records/crossed_corners.txt``.
The crossings are ff hot at 1.62 V, ss hot at 1.98 V, sf and fs at both temperature ends and both
supply ends, and ss and ff with resistors and capacitors at the other end. The whole receiver's
transient benches (walk, notch, psrr, gain) are left out; each block has a shorter bench in the
sweep. The noise bench, which takes a minute or two, runs at every crossing at -20 and 85 °C.

On commit 0397227 (the redrawn array with the split-gate LNTA, the replica-servoed LNTA line and
the trimmed LO) all 117 runs finished and no row was missed. The noise estimate peaked at 7.76 dB
(ff, 85 °C, 1.98 V, resistors and capacitors low) and 7.67 dB at fs, 1.62 V, 85 °C, under the
8.5 dB target; the symmetric cross-check read 6.35 and 6.66 dB there. The closest rows were
start-up (971 ns at ss, -20 °C, 1.62 V with resistors and capacitors high, against 1000 ns), the
walk-mode input impedance (36.4 Ω at fs, 85 °C, 1.62 V, against 40 Ω), the TIA step (8.6 % at ss,
85 °C, 1.98 V) and the smallest LO gap at the switches' turn-on level (9.9 ps at ff, 85 °C,
1.98 V). The LNTA's current at 1.62 V held 95.5 % of its 1.8 V value or more at every crossing.
Before this the sweep had stopped before its first run, because its corners file had drifted from
the configuration; the corners file now holds the corners alone and is joined to a copy of
``signoff/baoweave.toml``.

The earlier record follows.

On commit 69e8bc8 (path 1 extracted in the receiver's start-up bench) all 104 runs finished and no
row was missed. The closest were the walk-mode input impedance (36.4 Ω at fs, 85 °C, 1.62 V,
against 40 Ω), the TIA step (8.6 % at ss, 85 °C, 1.98 V, against 15 %), the smallest LO gap
(11.7 ps at fs, -20 °C, 1.98 V) and the receiver start-up (905 ns at ff, 85 °C, 1.62 V, against
1000 ns). The high supply gives the smallest LO gap, and the low supply the least headroom. Note
that the kit's fs corner makes the NMOS slow and the PMOS fast. The ``bias_startup`` block bench has
no row; its times (1.09 to 1.57 µs) count from the start of its 1 µs supply ramp. An earlier sweep
on commit d8d2e6c (schematic array, before the bias line filters) also missed no row.

The bias line filters then ran start-up at ff_hot with 1.62 V to 1061 ns, which was mended as
described above. The supply crossings of the walk impedance, the LO gap and start-up are project
rows (``walk_summing_impedance_supply``, ``lo_nonoverlap_supply``, ``startup_low_supply``). The
skews can't be rows in the locked configuration, so the sweep keeps them.

Slice walk on the extracted array
---------------------------------

The clean-clone CI run on commit effe302 read the 8-unit walk error at 12.8 % at ss_cold and 7.4 %
at best over the three corners, and the 4-unit error within 10 % at every corner. At ss_cold the
2, 4 and 8-unit errors were 5.5, 9.6 and 12.8 % (``signoff sim`` on commit c516b34), against 1.2,
1.9 and 6.5 % at worst on the first circuits' schematic.

The first reading blamed the summing-node impedance Zt against the unit's baseband source
resistance, an error of about (N - 1)·Zt/R1. The errors do not grow as 1 : 3 : 7, though, but
about as 1 - 1/N, which says that the 1-unit segment itself gives more per unit than the others.
Each unit's mixer holds its baseband charge on its segment's line between LO phases, and in the
drawn array that capacitance is mostly the track, which runs the full row past every unit: 152 fF
on segment 1 and 200 fF on segment 8 (extraction of commit 0b23c74), plus the wiring estimate of
``rx_path``. Per unit that is 167 fF on segment 1 and only 31 fF on segment 8. On the schematic
the estimated loads grew with the segment, and the effect was small.

The runs below are one-segment cuts of the walk deck, each a 180 ns transient with one segment of
path 1 in I+ and the rest parked, run by ``signoff sim`` with path 1 extracted on scratch copies
of the circuits. "Line capacitors" means capacitors to vss that bring every line to a share of
167 fF a unit. The rows marked × 0.5 and × 2 scale a first set of 140, 431 and 1016 fF, which
left out the wiring estimate and gave 2.3 % at ss_cold at × 1. The return loss is that of ``gain``
at ff_hot, path 2, the worse of the two paths.

.. list-table::
   :header-rows: 1

   * - Change
     - 8-unit error, ss_cold
     - 8-unit error, ff_hot
     - Return loss, ff_hot
   * - none (circuits of commit effe302)
     - 12.8 %
     - 8.2 %
     - 10.04 dB
   * - line capacitors × 0.5
     - 7.3 %
     - 8.3 %
     - not run
   * - line capacitors
     - 2.8 %
     - 6.8 %
     - 9.61 dB
   * - line capacitors × 2
     - 4.3 % high
     - not run
     - not run
   * - line capacitors, walk header at three times the pair current
     - not run
     - 6.5 %
     - not run
   * - line capacitors, TIA summing capacitors 1 pF in place of 2 pF
     - 2.8 %
     - 7.0 %
     - 9.64 dB
   * - line capacitors, TIA summing capacitors removed
     - 2.8 %
     - 7.9 %
     - 9.67 dB
   * - line capacitors, router switches 3 µm a unit in place of 4 µm
     - 1.8 %
     - 5.8 %
     - 9.71 dB
   * - line capacitors, router switches 2 µm a unit
     - 0.9 % high
     - 4.0 %
     - 9.82 dB

The line capacitors are kept (commit 69e8bc8): MIMs of 150, 460 and 1085 fF on each line of
segments 2, 4 and 8 in ``rx_path``, in both paths, sized from the extracted line capacitance, and
to be resized whenever the array is redrawn. With them the 2, 4 and 8-unit errors at ss_cold are
1.0, 1.9 and 2.8 %. The error left at ff_hot is taken to come from the summing node, since the
line capacitors barely moved it. A walk header at three times the current moved it by only 0.35
points. The likely reason, not checked by a run of its own, is that the walk-mode Zt is mostly
the 0.5 kΩ base of the R bank divided by the loop gain, which the current does not change. The 2 µm router
switches would have cut it further, but they put the noise estimate at ss_cold, 85 °C to 9.20 dB
against the 9 dB row (8.90 dB with 4 µm and the line capacitors), and were not kept. The figures
at the three corners in the clean-clone CI run of commit e929fcd are 2.8, 4.1 and 6.8 % at worst
for the 2, 4 and 8-unit segments (ff_hot for the 4 and 8-unit segments, tt for the 2-unit one).

The line capacitors lower the mixer-side load at RF, and the LNTA input impedance
(Rfb + ZL)/(1 + Gm·ZL) rises as ZL falls. The in-phase return loss at ff_hot fell from 10.04 dB
to 9.61 dB on path 2 (10.14 dB to 9.72 dB on path 1), so the project's ``input_match`` row is now
missed at ff_hot by 0.4 dB and listed in ``signoff/pending`` (9.61 dB again in the clean-clone CI
run of commit e929fcd). The attempts on it are the last four of the table's rows (the summing
capacitors and the router switches) and the earlier
ones in "Input match under the notch codes" and "ESD at the antenna pins". The match at ff_hot had
only 0.04 dB of margin before; it trades against the noise estimate at ss_cold (0.1 dB of margin)
and the power at tt (0.7 mW), and all three call for more LNTA transconductance at the same
current or a smaller input capacitance, which is a change of the drawn unit.

Schematic figures of the array's rows
-------------------------------------

With ``--schematic`` path 1 is the array's schematic, which holds no wire loads since the array is
drawn, while path 2 keeps the loads of path 1's extraction and the line capacitors are sized for
the drawn lines. On commit 69e8bc8 (``signoff sim --schematic``) the notch then reads 15.3, 14.3
and 15.5 dB at tt, ss_cold and ff_hot, and the 8-unit walk error 1.5 % low, 6.9 % high and 3.6 %
low (one-segment cuts of the walk deck). About 150 to 200 fF of line capacitance on one path and
not the other is thus worth about 11 to 35 dB of notch, which is why path 2 takes its loads from
the extraction and why both paths must be drawn alike. These figures judge no row.

Notch with mismatch on the extracted array
------------------------------------------

``make notch-mismatch`` on commit 69e8bc8 (path 1 extracted, four fixed-seed mismatch samples,
``doc/records/notch_mismatch.txt``) gave 49.2 dB at ss_cold without mismatch and 38.0 to 44.5 dB
over the samples, and 26.4 dB at ff_hot without mismatch and 26.5 to 27.8 dB over the samples. The
line capacitors moved the notch at ss_cold from 39.7 dB (``signoff sim`` on commit c516b34) to
49.2 dB, because the segments' weights now agree better; at ff_hot it stayed near 26.4 dB, where
the error that is left comes from the summing node. The notch-state return loss at ff_hot read
6.1 to 6.3 dB in every sample, the open row ``input_match_notch``.

CI time
-------

With path 1 extracted, a 180 ns receiver transient takes about 12 CPU minutes, against about 5 on
the schematic, and the ``walk`` bench runs four of them one after another. In the first clean-clone
CI run of the extracted array (commit d294022) ``walk`` started only after ``notch``, ``gain`` and
the mismatch samples of ``psrr`` had taken the cores, and its first transient alone took 12 minutes,
so it would have passed its 40-minute limit. That run was stopped. The benches' limits are now
80 minutes for ``walk``, 60 for ``notch`` and ``psrr`` and 45 for ``gain``. The next clean-clone
run (commit 0818dce) spent about 30 minutes on ``notch``, ``gain`` and ``psrr`` before ``walk``
began, and was stopped when it showed the receiver dead at ss_cold (see the LO drivers above). The clean-clone CI
run of commit effe302 then took 4,564 s. The clean-clone run of commit e929fcd (the circuits of
69e8bc8) took 2,794 s (47 minutes) on 8 cores with nothing else running, 2,722 s of it in the receiver's
benches: over the 30 minutes aimed at, within CI's 120-minute limit. The clean-clone run of commit da1a973,
which added a test and comments, took 2,823 s with the same figures.
The walk bench has since become one sequenced run a corner.

CI takes more than the 300 CPU minutes aimed at: the clean-clone run of commit a85ea93 printed
663.8 CPU minutes and 7,217 s on 8 cores, with a crossed-corner sweep beside it for its first
50 minutes. ``.ci/run`` now prints its own and its children's CPU time beside the wall time. On a machine with 4 cores that would pass CI's 120-minute limit, so the
aim is 300 CPU minutes. The receiver's benches were measured at tt with ``/usr/bin/time`` on
``signoff sim``, path 1 extracted, on a loaded machine: ``walk`` 57.6 CPU minutes, ``notch`` 38.8,
``psrr`` 30.0 for its two runs (11 bench runs in CI with the mismatch samples), ``gain`` 18.9 and
``model`` about 30. Four savings were tried, each against the figures it must not move:

- ``gain`` over one IF period after the 80 ns of settling, in place of two: the gain, return loss
  and power agree within 0.01 dB and 0.01 mW, and only the quadrature phase error moves, from 0.04°
  to 0.43° against 5°. Kept, 11.2 CPU minutes a corner.
- ``notch`` over one IF period: its residual is still settling in the first period (28.15 dB
  against 28.9 dB in the second), so the depth read 0.39 dB low. Not kept.
- ``walk`` with the first window at 81 ns, once the TIA's doubled current is in the operating
  point (below): the bias lines still settle after the LO starts, and the 2, 4 and 8-unit errors
  read 0.5 to 0.8 points higher. Not kept then. That run was on the LNTA with its shared header;
  on the split-gate LNTA the first window opens at 82 ns (see "Supply rejection with mismatch").
- ``psrr`` with the ripple and the wanted tone in one run, the wanted tone at a 20 MHz IF: the gain
  is 0.9 dB lower at 20 MHz, and the rejection read 57.8 / 65.3 dB against 61.5 / 64.0 dB. Not
  kept.
- ``psrr`` in one run at the 10 MHz IF. The ripple is on from the start and its leak is read over
  one IF period from 80 ns, as before. The sources' delay starts the wanted tone at 181 ns, and
  its output is read over one IF period from 211 ns less the leak phasor of the first window. Both
  tones are LO-period averages timed from absolute time, so a steady leak has one phasor in both
  windows. The leak is no longer read with a plain one-period tone, because one IF period holds
  91.5 LO periods and the LO's feedthrough then reaches the IF bin. The wanted output settles to
  within 0.005 dB of its final value 25 ns after the tone starts, at tt and at ss_cold with
  mismatch sample 4. The leak is not quite steady. The LO-averaged outputs wander by about 1 mV,
  and in a ripple-only run at tt the leak at 211 ns lay up to 1.6 times its own size (0.7 to 0.9
  mV) from the one at 80 ns. Against the 134 mV wanted output that moves the gain by 0.04 dB, and
  at ss_cold sample 4, with a 7 mV leak that moved by 0.16 mV, by 0.02 dB. The wanted tone now
  sees the ripple. At ss_cold sample 4 the ripple modulates the gain by about 10 % (20 MHz
  sidebands of 2.8 mV beside 58 mV), and the I gain reads 0.18 dB under that of a run without
  ripple, Q 0.02 dB. At tt both agree within about 0.01 dB. Kept, one 312 ns transient a corner
  and sample, 11.9 CPU minutes at tt on a loaded machine.

``model`` already compares its gain over one IF period. No row, corner or sample was dropped, and
the CPU budget stays open in ``signoff/pending``. The next savings would need a notch or supply
rejection measurement that does not wait for the bias lines to settle, which the planned TIA work
changes anyway.

The model and its gain comparison
---------------------------------

The model (``baoweave_model``) predicts the conversion gain from three block runs at the corner.
Each path is a Norton source at the summing nodes, measured with its nodes held at the park level
and then loaded with 200 Ω (``benches/model_path.sp``). The TIA's input impedance and
transimpedance come from ``benches/model_tia.sp``. The paths' currents share each summing node
with the TIA input, so

    A = Zt · (i1 + i2) · Rp / (Rp + Zin),   Rp = R1 ‖ R2,

with i1 and i2 the paths' differential Norton currents per volt of matched input and R1 and R2
their node resistances. The LNTA run (``benches/model_lnta.sp``) gives Gm and the output
resistance through the mixer held in phase 0, and ``lo_phases`` gives the four phase widths.
``signoff sim signoff/baoweave.toml model`` at each corner, path 1 extracted, on the circuits of
commit e9dd207 with the sequencer in ``baoweave_rx`` but not loaded (see "The sequencer inside the
receiver"), gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Path current per matched volt
     - Node resistance
     - TIA Zin, Zt
     - Share into the TIA
     - Model
     - Receiver
   * - tt
     - 17.7, 18.0 mS
     - 343, 349 Ω
     - 135 Ω, 6.97 kΩ
     - 57 %
     - 43.0 dB
     - 43.4 dB
   * - ss_cold
     - 7.5, 7.9 mS
     - 777, 853 Ω
     - 106 Ω, 5.98 kΩ
     - 79 %
     - 37.3 dB
     - 37.4 dB
   * - ff_hot
     - 20.5, 20.7 mS
     - 280, 286 Ω
     - 205 Ω, 7.77 kΩ
     - 42 %
     - 42.5 dB
     - 42.9 dB

The model is within 0.4 dB of the transistors at every corner. In the clean-clone CI run of
commit 889b950, with the sequencer loaded, the errors were 0.45 dB at tt, 0.06 dB at ss_cold and
0.37 dB at ff_hot. The TIA's input impedance takes a
larger share of the gain than the gain budget assumed, because the paths' node resistance is
about twice the 170 Ω that the budget assumed. Each model run took about 30 CPU minutes with
other runs on the machine: 4 for the LNTA sweep, 10 for the two path runs and 16 for the receiver
transient.

Two measurement faults came up on the way.

- The held summing nodes carry 1.4 mA of LO-rate switching current against an IF current of
  18 µA. Over one IF period (91.5 LO periods) the spikes leaked into the 10 MHz bin, and the
  Norton current moved by 10 % as the window moved by 20 ns. The model now averages every signal
  over one LO period before the IF tone (``lo_free_tone`` in ``baoweave_bench.tone``), which has a
  zero at every LO harmonic. The Norton current then holds to 0.5 % from 40 ns on, so the path runs
  are 141 ns long.
- The LNTA blocker sweep stopped with "timestep too small" at -10 or -12 dBm at every corner, while
  both higher and lower steps ran. The fault follows the kit's pw2nd ESD diode, so the LNTA run
  carries the ESD pair as its 0.23 pF. The pin swings about 0.3 V at the top step, where the
  pair barely conducts. The command bench now also fails on an aborted analysis, which it had let
  through because ngspice does not start that line with "Error".

The in-notch B1dB is the blocker power at which a -50 dBm probe 25 MHz away loses 1 dB in the LNTA,
which sees the whole blocker, because the cancellation happens after it. Mixer and TIA compression
are left out, since only the blocker's residual reaches the TIA. On the same commit
(``signoff sim signoff/baoweave.toml model_lnta`` at each corner) it read -12.8 dBm at tt,
-14.1 dBm at ss_cold and -12.2 dBm at ff_hot, against the -25 dBm stretch row.

Slice-walk sequencer
--------------------

``rtl/walk_sequencer.sv`` is clocked by the tester strobe, because a tester steps it only a few
times a microsecond and nothing else on the die runs on a logic clock. ``resetn`` and the ``walk``
pin clear its count asynchronously, so every entry into walk mode starts at step 0. It synthesises
to six flip-flops and about 100 gates.

The cocotb bench (``tests/sequencer``) drives the pins as a tester would and compares every output
with ``baoweave_model.sequence`` after each step. It makes 53 checks: all 32 steps with random pin
codes, idle before the first strobe, the end of the sequence, a reset in mid-sequence with a strobe
while reset is held, leaving walk mode in mid-sequence and re-entering it. The Icarus reset test
first read no unknown output even with the reset removed from the RTL, because Icarus treats an
unknown ``if`` condition as false and the outputs stayed parked. It now counts the six bits of the
count register as well, and reads 48 unknown bits without the reset and 0 as built.

The flow script (``flow/run.sh``) takes the RTL through the stock OpenROAD flow on sky130_fd_sc_hd
with a 100 ns strobe, 20 ns pin delays and a 5 % derate, at the slow (ss, 100 °C, 1.60 V) and fast
(ff, -40 °C, 1.95 V) Liberty corners. The kit has no fast view above 1.95 V, 30 mV short of the
receiver's top supply. Run with ``signoff sim`` on the working tree before commit, it gave 57.4 ns
of setup slack at the slow corner, 0.33 ns of hold slack at the fast corner and no detailed-route
violation, in about 100 s on two cores.

A clean-clone CI with an empty HOME left ``.local/state/yosys/history`` and ``.klayout`` there.
Both come from the flow, because Yosys and KLayout keep their state under HOME unless told
otherwise, and the script run alone with an empty HOME made both. It now points
``XDG_STATE_HOME`` and ``KLAYOUT_HOME`` into its run folder, and run alone again it left HOME
empty.

Planted faults
--------------

Besides the walk-gate fault in the TIA and the layout fault of the drawn array, two faults came with
this work. ``tests/faults/lo_gate_sizes_swapped.patch`` swaps the widths of lo0's pull-up NAND, so
its NMOS stack is strong and its PMOS pair weak. lo0 then rises early and falls late and overlaps
its neighbours. On the LO generator of commit 1be654f (``signoff sim`` of ``lo_phases`` with the
patch applied to a copy) the smallest gap at the switches' turn-on level fell from 43.6 ps to
-10.1 ps at tt and from 9.9 ps to -26.7 ps at ff_hot, which the row ``lo_nonoverlap`` catches. The model bench
reads the same widths (``lo_width0_ps``), so the fault moves a model figure, and it costs a 2 s
bench at each corner instead of a model run. ``tests/faults/sequencer_step_off_by_one.patch``
takes the step from the count without subtracting one, and the cocotb bench reads 39 failures of
53 checks.

Weight fit
----------

``make weight-fit`` fits the weight of every segment in every quadrant of both paths at the three
corners, in normal mode, by comparing codes (``doc/records/weight_fit.txt``, on commit e9dd207,
42 runs of 180 ns and 340 CPU minutes with path 1 extracted). Path 1 is read at a 10 MHz IF and
path 2 at 20 MHz in the same runs, and a run with the tones swapped ties path 2 back to 10 MHz.
The minimax search over the fitted weights chose codes 241 and 65, with a predicted shallowest
corner of 27.1 dB (I output at ff_hot), and wrote ``benches/notch_codes.inc``.

What the fit shows:

- The error sits in the small segments and grows with the summing-node voltage. At tt and ff_hot
  the 1-unit segment reads 20 to 31 % low in I- and the 2-unit segment 10 to 19 %, with phase
  errors of 5 to 21°, while the 8-unit segment is within 5 % and 2.3°. At ss_cold every segment is
  within 6.4 % and 5.6°. At ss_cold the TIA takes 79 % of the paths' current (model bench, above),
  at tt 57 % and at ff_hot 42 %, so the larger the share that stays on the node, the larger the
  error.
- The weights do not add. Three direct runs at tt (``signoff sim`` of a validation deck on the
  same circuits with the sequencer in place, codes set directly) measured path 1 at code 6 within
  2.2 % of the sum of its segment moves, but path 2 at code 150, where all four segments move,
  13.8 % and 8° away, both at 10 MHz and at 20 MHz, so the second IF is not the cause. From the
  direct runs the pair 6 and 150 gives 28.5 dB, as the notch bench does (28.6 dB), while the fit
  predicts 22.9 dB.

So the segments are not independent current sources at tt and ff_hot. We read this as the
summing-node voltage acting back on every segment through its mixer, with the segment's share of
that voltage set by its quadrant, because the paths' node resistance (280 to 350 Ω at tt and
ff_hot) is only 1.4 to 2.6 times the TIA's input impedance. That reading fits the three corners,
but no run of its own has tested it. The cure in the circuit is a lower TIA input impedance at
the top setting, which needs more loop gain and so more TIA current. With 0.7 mW left under the
power row at tt, and the input match and noise already at their limits, it was not made in this
work. The fit's per-segment form, 13 code sets a path, cannot hold interactions between segments,
so its predictions are checked against the notch bench below.

The committed pair was checked with the notch bench before commit (``signoff sim`` of ``notch`` at
each corner on commit e9dd207 with the new include, path 1 extracted):

.. list-table::
   :header-rows: 1

   * - Pair
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - 241 and 65, fitted minimax
     - 27.9 dB (34.0 predicted)
     - 49.1 dB (33.2 predicted)
     - 26.7 dB (27.1 predicted)
     - this check
   * - 6 and 150, ideal search
     - 28.6 dB (22.9 predicted)
     - 49.2 dB (36.3 predicted)
     - 26.4 dB (21.1 predicted)
     - clean-clone CI on e929fcd

The new pair is the old one turned by a quarter turn in both paths (11 - 2j becomes 2 + 11j), so
its segments carry the same share of the weight in other quadrants. Its shallowest corner is
0.3 dB deeper, which is what the search is for, but the fit mispredicted tt and ss_cold by 6 and
16 dB, for the reason above. The fit therefore ranks pairs only roughly, and a pair must still be
confirmed by the notch bench.

The sequencer inside the receiver
---------------------------------

``baoweave_rx`` runs the sequencer's own RTL through XSPICE d_cosim with Icarus
(``rtl/walk_sequencer_cosim.sv`` packs its ports into one input and one output vector). ADC bridges
read the pins at vdd/2, and DAC bridges with 100 ps edges drive the routers' decoders. The bridges
stand for the logic's output drivers. The TIA takes ``walk`` from the pin through a two-inverter
buffer, because the sequencer's own ``walk`` output is the pin itself. Three limits of d_cosim
shaped the benches.

- Icarus runs once in an ngspice process. From the second analysis on, ngspice reports
  mismatched port counts and every sequencer output stays low. ``notch``, which needs two receiver
  transients, therefore runs its deck twice, in two processes. ``psrr`` takes its ripple and its
  wanted tone from one transient (see CI time). Every receiver bench is now a command bench, so
  that a run that KLU stops can be repeated with Sparse (see "KLU" below).
- d_cosim drives nothing at an operating point, so every operating point sees all codes at 0 and
  ``walk`` low. The noise deck's pins are all 0, and ``noise.py`` refuses a deck whose pins are
  not. With the TIA fed through the sequencer, the walk run's doubled TIA current only started
  after the operating point and took about 300 ns to settle. The buffer from the pin puts the
  doubled current in the operating point, but the bias lines still settle for a few hundred
  nanoseconds after the LO starts, and a first window at 81 ns read the walk errors 0.5 to 0.8
  points higher on the LNTA of that time. The first window now opens at 82 ns.
- XSPICE lowers the truncation-error tolerance from 7 to 1, which made every receiver deck about
  2.5 times slower. ``set xtrtol=7`` restores the old step control. The gain at tt then read
  43.42 dB against 43.43 dB before the sequencer (``signoff sim`` of ``gain`` on the working tree
  before commit 889b950), and the noise estimate and start-up time did not move.

The first model runs at ss_cold and ff_hot included the receiver with its d_cosim path unresolved,
because a command bench's own decks do not get signoff's ``$ROOT``. Icarus did not load, and the
outputs stayed low, which is the corner code that the gain run wants, so those figures stand. The
command benches now link the compiled sequencer into their run folder, and fail on "unable to open".

Slice walk under the sequencer
------------------------------

``walk`` is one run a corner. The tester holds ``walk`` high, releases ``resetn`` at 5 ns and
strobes four times, and each segment of path 1 in I+ is measured over one IF period after 60 ns of
settling. The first trial, with 20 ns of settling and the window ending on the next strobe, read
0.08, 1.72 and 4.36 % at tt against 2.85, 3.01 and 6.08 % from the four separate runs before it
(``signoff sim`` on the working tree before commit 889b950). Moving a one-period window by up to
20 ns moved every amplitude by 1 to 2 %, even in the old data, because the window holds 91.5 LO
periods. The windows now average over one LO period first (``lo_free_tone``) and end one LO period
before the next strobe. The figures of the final bench come from the CI run (README).

The clean-clone CI run of commit 889b950, which added the model bench, the sequenced walk, the
sequencer's benches and flow and two faults, took 3,471 s (58 minutes) on 8 cores, with exit 0.
The benches of the receiver took 3,369 s of it. Sign-off started ``notch``, ``psrr`` and ``gain``
first and ``walk`` and ``model`` about 20 minutes in, and each of those two takes about 30 CPU
minutes a corner, so they set the end. That is about twice the 30 minutes aimed at. The savings
made so far are the sequenced walk (one run of 881 ns a corner against four of 180 ns that each
started from an operating point), 141 ns path runs in the model with the LO-period average, and
the model's circuit fault aimed at ``lo_phases`` instead of the model bench. The next saving
would be the model's receiver transient, which repeats the gain bench's first 180 ns, but
benches share no results, so it stays. The clean-clone run of commit e74a67f, which moved the noise factor
equation into the model, took 3,481 s with the same figures.


Power and headroom
------------------

The first release candidate (commit d67d4ad) met every locked row with little to spare: 39.3 mW
against the 40 mW power row, 8.90 dB of noise estimate against 9 dB, and an LNTA that lost its
current control at 1.62 V. This section covers the rework of the LNTA bias, the LO power and the
array's tracks. Figures name their runs. "Extracted" means path 1 as extracted from the redrawn
array, with path 2 carrying the loads of that extraction.

LNTA current at the low supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The unit inverter sat under a shared PMOS header. At ss and 1.62 V the inverter needed about
1.57 V, the header left saturation, and the array's current was set by the devices rather than by
the bias generator. The header is gone now. Each unit's NMOS keeps its gate on ``in`` with the
feedback resistor, and each unit's LVT PMOS is a current source with its source on vdd and its gate
on ``pg``, a net shared by the array's 15 units. ``pg`` is coupled to ``in`` by 15 pF (eight kit
units), so the PMOS still adds its transconductance at RF, and it is biased from the ``vbp`` port
through 0.5 kΩ, a 1.8 pF capacitor to vdd and 2 kΩ. The PMOS has about 1 V across it at 1.62 V.

The bias line copies the unit PMOS. A diode-connected quarter-unit replica, the first cut, missed
the new row ``lnta_current_low_supply`` (at least 90 %): it read 88.1 % at -20 °C at every corner
(``signoff sim`` of ``lnta`` on the schematic of commit 331d40c). About 3 points of the drop came
from the bias core's own supply dependence. The rest came from the L = 0.35 µm PMOS, whose drain in
the array sits at the NMOS gate voltage and so gains 0.18 V of drain voltage from 1.62 V to 1.8 V,
while a diode's does not. The line is now set by a replica inverter (a quarter of the unit PMOS into
a quarter of the unit NMOS, diode-connected as the unit's NMOS is through its feedback resistor)
and a five-transistor amplifier that holds the replica's NMOS voltage equal to that of a second
quarter-unit NMOS fed with the reference current. The replica's PMOS then sees the unit's own drain
voltage at every supply.

.. list-table:: Array current at 1.62 V against 1.8 V, same corner and temperature
   :header-rows: 1

   * - Corner
     - Header (commit d67d4ad)
     - Replica loop (commit 6e11c6b)
   * - tt, -20 / 85 °C
     - 88.0 % (27 °C)
     - 95.7 / 96.4 %
   * - ss, -20 / 85 °C
     - 66.2 / 74.9 %
     - 95.6 / 95.6 %
   * - ff, -20 / 85 °C
     - 94.2 % (85 °C)
     - 95.8 / 96.6 %

The header column is ``signoff sim`` of ``lnta`` on the schematic of the unchanged circuits, the
right column ``signoff sim`` of ``lnta`` with path 1 extracted. Failures on the way:

- The first amplifier had an 11 µA tail and a mirror of 2 µm standard PMOS. Its mirror diode needed
  1.2 V, so the pair starved whenever the tail grew, and start-up took 1.06 to 1.82 µs.
- With its tail fed from the filtered copy of the core's gate, the amplifier stayed off until that
  filter charged, and the line drifted for a microsecond.
- Even with a healthy amplifier the line settled with a time constant of 400 to 500 ns at ff_hot.
  Both arrays' ``pg`` networks load it with about 80 pF, because ``in`` swings against ``pg`` as
  the current changes and multiplies the 15 pF of each coupling capacitor. The tail is now wide
  and short, fed from the core's gate directly (0.15 pF on it). With the reference and the replica
  it takes the bias generator from 0.26 mA to 0.54 mA at tt (``bias``).
- ``pg`` then lagged the line through 5.4 kΩ and set start-up at 1104 ns at ff_hot. With 0.5 kΩ in
  both resistors it followed, but the noise breakdown of ``noise`` at ss_cold showed the resistor
  on ``pg`` at 5 % of each source's noise: through the coupling capacitor it is a shunt at the
  input. At 2 kΩ it cost 0.28 dB less (schematic runs on scratch copies), and start-up still holds.
- The start-up bench watched the removed ``vddv`` and stopped with "no such vector"; it now watches
  ``pg``. The ``bias`` and ``bias_startup`` benches loaded the line with header units, which now
  carry nanoamperes; they load it with unit PMOS at the unit's output level.

Noise estimate
~~~~~~~~~~~~~~

The row's target is now 8.5 dB, half a decibel under the limit. Two changes beyond the LNTA's
current took the estimate there. The resistor on ``pg`` is 2 kΩ (above). The TIA line's filter
resistor went from 1.3 kΩ to 2.6 kΩ, which filters the line's sink, its gate resistor and its diode
about three times more at 10 MHz; in the frozen phase their common-mode noise turns differential,
and they made 1.0 of the baseband noise factor at ss_cold. The slower filter moved start-up at
ff_hot and 1.62 V to 1050 ns, so the TIA line's start-up pull-down now releases at 85 % of the
line's final current instead of 40 %, which leaves the filter only a short final approach.

.. list-table:: Noise estimate, -20 / 85 °C, extracted
   :header-rows: 1

   * - Corner
     - Commit d67d4ad (CI)
     - Commit e0e0027
   * - tt
     - 7.42 / 7.70 dB
     - 6.90 / 7.28 dB
   * - ss_cold
     - 8.84 / 8.90 dB
     - 7.83 / 8.16 dB
   * - ff_hot
     - 6.86 / 7.29 dB
     - 6.51 / 6.93 dB

The right column is ``signoff sim`` of ``noise`` on commit e0e0027. Noise is an estimate from
``.noise`` with the mixer frozen in one phase. Each analysis of the noise deck now runs in its own
ngspice process, because the deck once hung at fs, 1.62 V and -20 °C, where its second analysis met
the sequencer's Icarus run again. The bench also prints ``nf_symmetric_db``, a cross-check that
gates nothing: the deck's own copy of ``baoweave_rx`` ties path 2's router code inputs to I- and
inverts path 2's input, so each TIA half sees one path and the header line's common-mode noise no
longer turns differential. Its RF-side factor stays the in-phase one, because an inverted path 2
would cancel the noise that both arrays share. At tt on commit d67d4ad it read 6.02 / 6.38 dB
against 7.42 / 7.70 dB for the row's figure.

LO power
~~~~~~~~

The LO drew 6.6 mA at tt to drive 0.43 pF a phase of line and 150 µm of switch gate. Three changes
brought it to 4.41 mA (``signoff sim`` of ``lo_phases`` on commit 1be654f, into the extracted load):

- The mixer switches are 3 µm wide, 0.5 kΩ against the unit's 5 kΩ source, 90 µm of gate a phase.
- Each array's LO tracks carry 126 to 129 fF instead of 187 to 190 fF (extraction of commit
  6e11c6b). The layout section below says how.
- The LO generator has two gating NANDs a phase, one for each driver gate. The pull-up NAND falls
  through a weak stack, so the driver PMOS turns on late and off early, and the driver draws little
  crowbar current. Its sizes were set against the extracted line (315 fF a phase with the wiring
  estimate) after a first cut for 280 fF drew 4.63 mA there.

``lo_nonoverlap`` now measures the gaps where the switches start to conduct. The bench builds the
summing-node level from a ``park_bias`` copy with its bias generator, stacks a diode-connected 3 µm
switch fed 0.1 µA a square on a second copy, and measures widths and gaps at that level: 1.13 V at
tt, 1.28 V at ss_cold and 0.96 V at ff_hot. The sizes trade the ff_hot gap against the ss_cold
width, about 2 ps of width for each picosecond of gap, on scratch copies into 315 fF a line:

.. list-table::
   :header-rows: 1

   * - LO generator
     - tt current
     - Smallest gap, ff_hot
     - Widths, ss_cold
   * - first cut for 280 fF
     - 4.63 mA
     - 5.1 ps
     - 178 to 183 ps
   * - all devices at 0.85
     - 4.32 mA
     - 0.0 ps
     - 160 to 165 ps
   * - clock and gating stages at 0.8
     - 4.43 mA
     - 3.6 ps
     - 170 to 175 ps
   * - the same, pull-up stack at 0.64
     - 4.38 mA
     - 19.1 ps
     - 137 to 143 ps
   * - the same, pull-up stack at 0.72 (kept)
     - 4.41 mA
     - 9.9 ps
     - 156 to 161 ps

The kept sizes give the ss_cold widths of the old LO (153 to 160 ps at the same level) with a gap of
9.9 ps at ff_hot and 1.98 V. At 0.80 V, the level an earlier review used at ff_hot, that gap is
about 2 ps by the edges' slope.

The redrawn array
~~~~~~~~~~~~~~~~~

``layout/slice_array.py`` draws the new unit and tracks. Each choice keeps a matching:

- The LO tracks are 0.14 µm wide and 0.8 µm apart, between a vss shield below and the vss rail
  above, with no shield of their own. Every LO track has two neighbours at the same distance, an
  LO track or a grounded one, so the four phases carry 126, 128, 128 and 126 fF. A phase that
  switches next to its neighbour in time also sits next to it on the die, which the extraction's
  coupling (29 to 30 fF between adjacent phases) includes.
- The LO and ``pg`` tracks stop just past their last via in the last real column, equal in length
  for all four phases. The right dummy column keeps every shape of a unit but carries none of them.
- The 3 µm switches keep their drain contacts where the 5 µm switches had theirs, so every stub and
  via of a unit is unchanged, and every unit is drawn the same.
- Each unit's PMOS gate leaves through a stub of the same length to the ``pg`` track, beside the
  input track. The coupling and filter capacitors and the two resistors sit at the left, above the
  input capacitor.

The first drawing failed KLayout's off-grid check (x.1b) on the resistors' vias, which were placed
at the pad centres of the kit's cells; they are now snapped to the 5 nm grid. The array covers
84,048 µm² against 74,836 µm² before, for the coupling capacitor. Path 2's loads and the segment
lines' hold capacitors were taken again from the new extraction (``make p2-loads``), and the
picture was redrawn; ``tests/test_generated.py`` now compares the hash of the layout script stamped
in the picture with the script, so a stale picture fails ``make test``.

Supply rejection, missed with mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone CI run of commit a85ea93 read the supply rejection at 62.5 dB at tt, 61.9 dB at
ff_hot and 49.4 dB at ss_cold without mismatch (58 dB at ss_cold before), and two of the four
mismatch samples at ss_cold missed the 40 dB row: 39.3 and 38.7 dB. The ff_hot samples held
(53.9 dB worst). The header used to stand between the supply and the inverters as a current
source. Now each unit PMOS has its source on vdd, and at 10 MHz its gate follows the input through
the 15 pF coupling capacitor (1.1 kΩ at 10 MHz) more than the supply through 2 kΩ and the 1.8 pF
filter capacitor, so supply ripple reaches every unit's current, and mismatch turns it
differential. The gate network would have to follow vdd at 10 MHz while it stays a high impedance
at 925 MHz, where the 2 kΩ resistor sets its noise. That reading was wrong. The section "Supply
rejection with mismatch" below finds the failing sample's leak on the LO drivers' supply and its
cause in the TIA's mismatch model.

Power
~~~~~

.. list-table:: Supply current by block at tt, mA (block benches, 1.62 / 1.8 / 1.98 V)
   :header-rows: 1

   * - Block
     - Commit d67d4ad
     - Commit e0e0027
   * - LNTA, both arrays
     - 7.34 / 8.51 / 9.11
     - 8.27 / 8.59 / 8.89
   * - TIA, I and Q
     - 5.81 / 6.18 / 6.52
     - 5.81 / 6.18 / 6.52
   * - LO generator
     - 5.80 / 6.61 / 7.38
     - 3.85 / 4.41 / 4.93
   * - bias generator
     - 0.25 / 0.26 / 0.27
     - 0.52 / 0.54 / 0.56

The LNTA figures are twice ``lnta``'s array current (at 27 °C, given with ``--at temp=27``), the
TIA figures twice ``tia_zin``'s, the LO ``lo_phases`` and the bias generator ``bias``, each by
``signoff sim`` at tt with ``--at vdd=1.62,1.98``; the old column ran on a scratch checkout of
commit d67d4ad. The LNTA current now moves by 3.6 % from 1.62 V to 1.98 V against 24 % under the
header. The bias
generator draws 0.3 mA more for the LNTA line's amplifier. ``gain`` at tt put the receiver at
36.37 mW (``signoff sim`` on commit e0e0027), under the project's 37 mW row.

Supply rejection with mismatch
------------------------------

The power and headroom work left the locked row ``supply_rejection_mismatch`` at 38.7 dB in
sample 4 of ss_cold, under its 40 dB. This section finds where that ripple entered, mends it, and
records the rejection over 16 samples. "Extracted" again means path 1 as drawn and extracted, with
path 2 as schematic.

Where the ripple enters
~~~~~~~~~~~~~~~~~~~~~~~

``make psrr-split CORNER=ss_cold SAMPLE=4`` runs the psrr ripple deck seven times at one corner
and mismatch sample: once with the wanted tone for the gain, once for each supply domain with
10 mV of 10 MHz ripple on that domain alone, and once with the ripple on the whole supply. The
bench rewires its own copy of ``baoweave_rx`` for each run, and a copy of ``lo_gen`` gives the
four final driver PMOS a supply of their own. The domains are:

.. list-table::
   :header-rows: 1

   * - Domain
     - Blocks
   * - ``lo_gate``
     - LO generator, clock stages and gating NANDs
   * - ``lo_drive``
     - LO generator, the four final driver PMOS
   * - ``array``
     - both slice arrays and ``bias_gen``
   * - ``tia``
     - both TIAs and ``park_bias``
   * - ``other``
     - routers, ESD diodes and the walk buffer

Each domain's leak is the differential output at 10 MHz over the ripple on that domain, in V/V with
its phase, and the record (``doc/records/psrr_split.txt``) puts the domains' phasor sum beside the
run with the whole supply rippled. The failing sample before the fix (commit 1e0e1e9):

.. list-table:: Leak at ss_cold, mismatch sample 4, extracted, V/V (rejection in dB)
   :header-rows: 1

   * - Ripple on
     - I, before
     - Q, before
     - I, after
     - Q, after
   * - ``lo_gate``
     - 0.101 (55.3)
     - 0.048 (61.8)
     - 0.071 (58.3)
     - 0.023 (67.8)
   * - ``lo_drive``
     - 0.058 (60.1)
     - 0.845 (36.8)
     - 0.044 (62.6)
     - 0.024 (67.4)
   * - ``array``
     - 0.369 (44.0)
     - 0.189 (49.8)
     - 0.357 (44.3)
     - 0.048 (61.4)
   * - ``tia``
     - 0.168 (50.9)
     - 0.148 (51.9)
     - 0.164 (51.1)
     - 0.027 (66.6)
   * - ``other``
     - 0.006 (80.2)
     - 0.010 (75.3)
     - 0.010 (75.3)
     - 0.019 (69.7)
   * - sum of the domains
     - 0.210 (48.9)
     - 0.781 (37.5)
     - 0.209 (49.0)
     - 0.083 (56.7)
   * - whole supply
     - 0.234 (48.0)
     - 0.693 (38.5)
     - 0.218 (48.6)
     - 0.044 (62.2)

The sums agree with the whole-supply runs to about 10 % in size and a few degrees in phase, so
the domains add as small signals. In this extracted sample the Q output fails, not I, and the LO
drivers' domain makes almost all of it. The same domain leaks 0.061 V/V on Q without mismatch
(nominal ss_cold, same commit), so the 0.845 V/V comes from mismatch.

The Q output of that sample sat 85 mV off zero at DC, against 9 mV on I. The summing nodes have no
DC path except the switched mixer network that joins them, so a TIA input offset drives a current
through that network, and Rf turns it into an output offset. The network's conductance follows the
LO phases' overdrive, which follows the drivers' supply, so that offset current carries the
ripple. An 85 mV output offset needs about 1.8 mV at the TIA input, which is a large offset for a
pair of 160 fingers of 10 × 0.5 µm.

The cause is the mismatch model. The kit's devices add AGAUSS(0, 1, 1)/sqrt(l·w·mult) times their
mismatch coefficient to the threshold, with mult = 1 unless the instance sets it, and the m copies
of an instance share one draw. The TIA's input NMOS (m = 160) and PMOS (m = 120) thus drew the
mismatch of one finger, √160 = 12.6 times that of the drawn device, and the headers, ``park_bias``
and ``bias_gen`` likewise. Every multiplied device of those blocks now gives its finger count as
mult as well, MIM arrays included. The draws themselves are unchanged (same seed, same instance
order), so the "after" columns above are the same sample with the devices' own mismatch. The Q
output's drivers-domain leak fell from 0.845 to 0.024 V/V, and the sample's rejection from 38.5 dB
(Q) to 48.6 dB (I). The arrays and the LO generator were already drawn or written as separate
instances.

What remains at ss_cold is systematic. Without mismatch the arrays' domain leaks 0.356 V/V on I
(44.3 dB) and the TIA's 0.172 V/V nearly opposite in phase (``make psrr-split CORNER=ss_cold
DOMAINS=lo_gate,lo_drive,array,tia`` on a scratch copy with the fix), so they partly cancel and the
nominal figure stays near 49.5 dB. Q sees little of either. The arrays' ripple reaches the summing nodes
as common mode through the mixers, and the LO's I phases turn more of it differential than its Q
phases.

LO changes tried
~~~~~~~~~~~~~~~~

The LO generator was left as it was, because none of the changes below fits its budget. Each
was run on a scratch copy, the block figures with ``signoff sim`` of ``lo_phases`` and the leaks
with the split bench on ss_cold sample 4 after the mismatch fix.

- Cross-coupled keepers between the true and complement clocks (a quarter and a half of the
  second stage). At vdd/2 on the clock stages' outputs the windows that make lo0 and lo2 already
  agree within 0.5 ps. The 5 ps between lo0, lo1 and lo2, lo3 at ss_cold and 1.62 V appears in the
  gating NANDs, whose thresholds sit away from vdd/2, where the true and complement edges differ.
  The keepers only slowed the phases (the spread stayed near 6 ps, the smallest gap grew by 11 to
  19 ps). Not kept.
- Pass-gate sizes. The I phases' gap asymmetry (the two gaps around lo0 less the two around lo2,
  at the turn-on level) moves by -291 ps/V with the LO's supply at ss_cold and 1.62 V, and the Q
  phases' by +45 ps/V, which matches I leaking more than Q. A pass gate of 3 µm NMOS and 1 µm PMOS
  takes the I slope to +13 ps/V, but leaves the gaps after a rising clock about 65 ps shorter than
  those after a falling one. Not kept.
- Every gating and clock device twice as wide. The arrays' leak on I fell from 0.357 to 0.104 V/V
  and the gain rose by 2.3 dB, but the LO drew 0.7 mA more at tt and 1.62 V, and at ff_hot and
  1.98 V adjacent phases overlapped by 1.5 ps. Doubling only the NANDs cost 0.5 mA there, and
  doubling only the clock stages 0.16 mA with 3.1 ps of gap left at ff_hot. Not kept.

With 0.09 mA left under ``lo_current`` and 0.35 mA under ``power_margin``, a stronger LO has to
wait for the TIA work, which sets the rest of the budget. ``lo_current``, ``lo_nonoverlap`` and the
ss_cold gain are unchanged.

KLU
~~~

Every transient deck now selects KLU (``option klu``), and the noise deck keeps Sparse. KLU stopped
three runs with "timestep too small": the split bench's domain runs twice (at t = 0 on an ESD
diode, and at 123 ns on the ``walk`` pin's source branch) and a bias comparison deck on a held
clock's source branch. The same decks run through with Sparse. Each failing node was a source
branch or junction that carries almost no current, where the default abstol of 1 pA asks more than
KLU's round-off allows. The receiver stimulus sets abstol to 10 pA, and both failing split runs then
ran through. No figure reads a current that small.

That was not enough. With abstol at 10 pA KLU still stopped the split bench's tia domain at ff_hot
(both runs of sample 3, at the first time point) and, in the first clean-clone CI of this work
(commit ed9885d), the psrr run of ss_cold sample 2 at 170 ns, each on path 2's ESD diode. One run
in about 45 psrr runs stopped so. Sign-off voids a deck bench's run whose log reports an aborted
analysis even when the deck repeats it with Sparse, so the repeat lives in the command benches:
``run_deck`` repeats a run that KLU stops with "timestep too small" once with Sparse, keeps the KLU
log beside it and notes the repeat on stderr. ``gain`` and ``walk`` became command benches for it,
like ``notch``, ``psrr`` and ``model``, so every receiver transient is covered.

Bias bench
~~~~~~~~~~

``bias`` now loads the LNTA line with both arrays' ``pg`` networks (the two resistors, the 1.8 pF to
vdd, the 15 pF to the input and the 15 unit PMOS gates, with the units' own inverter holding the
input node) and reads the unit current through ``pg``. Checked against throwaway decks with both
real schematic arrays attached, the follow figures agree within 0.4 points. At 10 MHz ``vbp``
follows the supply by 63.5 to 63.9 % and ``pg`` by 42 to 47 %, and the unit current moves by 299 to
369 %/V (tt 338, ss_cold 369, ff_hot 299), against 40 to 54 %/V when one PMOS sat on ``vbp`` with
a fixed drain. The earlier figures in "Bias generator" above came from that older bench.

Sixteen samples
~~~~~~~~~~~~~~~

``make psrr-mismatch`` runs the psrr bench at ss_cold and ff_hot with samples 1 to 16 of the kit's
mismatch (``doc/records/psrr_mismatch.txt``, on commit 9816865, path 1 extracted, the bench's
one-run form with 80 ns of settling). Every sample holds the 40 dB row. The worst is 43.9 dB at
ss_cold (sample 7), 2.1 dB under the 46 dB aimed at, and 54.7 dB at ff_hot (sample 3). The ss_cold
samples spread from 43.9 to 52.3 dB around the 49.7 dB of the nominal run, because the systematic
leak of the arrays' domain on I sets most of it. ``make psrr-split CORNER=ff_hot SAMPLE=3`` records
the worst ff_hot sample before and after the fix (``doc/records/psrr_split.txt``). There the whole
supply leaks 0.288 and 0.262 V/V on I (53.7 and 54.7 dB), and the LO's gating (0.160 and 0.182 V/V)
and the TIA (0.157 and 0.100 V/V) make most of it, so the fix changes little at ff_hot, where the
phases have their overdrive. KLU stopped the tia domain's run of both at its first time point even
with abstol at 10 pA, and that run was repeated with Sparse. The split bench now does so itself.

CI time
~~~~~~~

CI had to come under 300 CPU minutes, printed by ``.ci/run``. The receiver's transients cost about
2.2 CPU seconds per simulated nanosecond at tt with KLU (the gain bench, 141 ns), 2.5 at ss_cold and
2.8 at ff_hot (psrr runs of the sixteen-sample record), so the saving has to come from fewer
nanoseconds. The changes, each checked against the figures it must not move:

- KLU in every transient deck. The gain bench at tt read 42.592 dB, 14.32 dB of return loss and
  36.375 mW (``signoff sim``, path 1 extracted), against 42.6 dB, 14.3 dB and 36.37 mW with Sparse
  in the clean-clone CI of a85ea93.
- Clocks as tanh-shaped sines through 50 Ω in place of pulse sources, to drop the pulses'
  breakpoints. The gain run took 7,933 time points against 11,449, but 414 CPU seconds against 398,
  because each point took more iterations. Not kept.
- 40 ns of settling before the first window in place of 80 ns. At tt the gain over one IF period
  from 20 to 80 ns moved by 0.002 dB. In the psrr runs of the sixteen-sample record the leak of the
  worse channel read within 0.2 dB from a window at 40 ns against one at 80 ns at ss_cold, and the
  small Q leak at ff_hot (62 dB) within 1 dB. Kept for ``gain``, the model's receiver run, ``psrr``
  and the notch reference. The notch's code pair is still read over two periods from 80 ns, because
  its residual settles more slowly.
- ``psrr`` in one transient (see "CI time" above): 272 ns per corner and sample, against two runs
  of 180 ns.
- ``notch``: the in-phase reference over one IF period, 141 ns against 280 ns. At tt the depth read
  31.694 dB against 31.695 dB with two periods (a one-period reference from 80 ns). Against its
  two-period amplitude the one-period reference from 40 ns reads -0.0007 / +0.0010 dB (I / Q) at
  tt, +0.0054 / +0.0142 dB at ss_cold and +0.0003 / +0.0002 dB at ff_hot (280 ns reference decks).
- ``walk``: the first window at 82 ns in place of 300 ns, 663 ns a corner against 881 ns. In
  that time the park node and the parked segment lines, which start 30 to 35 mV off after the
  operating point, settle with about 15 ns, and the LNTA and TIA lines hardly move. With 60 ns after each
  strobe the 2, 4 and 8-unit errors read 0.189, 0.358 and 0.831 % at ss_cold against 0.023, 0.273
  and 0.948 % with the 881 ns run, and 1.514, 2.800 and 5.274 % at ff_hot against 1.5, 2.8 and
  5.3 % in the CI of a85ea93 (``signoff sim``, path 1 extracted). The segment amplitude at ss_cold
  wanders by about 0.2 % from window to window, which covers those moves. The CI of ed9885d read
  0.89, 1.89 and 3.73 % at tt, against 0.956, 1.979 and 3.822 % for the 881 ns run there. A 30 ns
  settle after each strobe would save 90 ns more, but at ss_cold a segment's step is still
  settling then, and the errors moved by 0.47, 0.33 and 0.26 points, so the strobes keep 60 ns.

The clean-clone CI of commit ed9885d (empty HOME, 8 cores, with a few block and walk runs of this
work beside it for part of the time) took 3,107 s and 318.0 CPU minutes, 312.6 of them in ngspice,
against 663.8 on a85ea93. That is still over the 300 aimed at, and ``ci:cpu_minutes`` stays in
``signoff/pending`` with this figure. ``.ci/run`` prints the table below itself.

.. list-table:: ngspice CPU minutes by bench in the clean-clone CI of ed9885d, path 1 extracted
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ss_cold, 4 samples
     - ff_hot
     - ff_hot, 4 samples
     - Total
   * - ``psrr``
     - 7.9
     - 7.8
     - 31.1
     - 9.4
     - 40.5
     - 96.6
   * - ``walk``
     - 23.5
     - 23.0
     -
     - 25.3
     -
     - 71.8
   * - ``model``
     - 18.8
     - 19.1
     -
     - 19.6
     -
     - 57.5
   * - ``notch``
     - 12.8
     - 12.7
     -
     - 14.0
     -
     - 39.6
   * - ``gain``
     - 4.0
     - 3.9
     -
     - 4.4
     -
     - 12.3
   * - block benches, noise, start-up, faults and the drawn array
     -
     -
     -
     -
     -
     - 34.8

The model bench is now the third largest, because its two path runs and its receiver run repeat
what ``gain`` runs, and the walk run still spends 82 ns before its first window and 60 ns after
each strobe. Those are the next savings to look at.

The clean-clone CI of commit 670dd39 has the circuits and decks of ed9885d, with ``gain`` and
``walk`` running their decks as command benches. It took 3,487 s and 428.0 CPU minutes, 421.1 of
them in ngspice, with no other simulation beside it. Every receiver bench took more CPU than on
ed9885d (``gain`` 18.9 minutes against 12.3, ``walk`` 85.1 against 71.8, ``notch`` 53.1 against
39.6, ``psrr`` 146.2 against 96.6). KLU again stopped the psrr run of ss_cold sample 2, after 6.9
CPU minutes, and its repeat with Sparse gave the figure, so each CI now pays for both runs of that
sample. The same two tt notch runs took 635 s in ``make notch`` of 3ca51fc on a fresh clone,
alone on the machine, and the whole make, build included, 11.1 CPU minutes, against 16.8 for the
two runs in that CI. So part of the growth comes with the load of eight runs at once.
The rest was not looked into, and the CPU row stays open with its best figure, 318.0 minutes.
