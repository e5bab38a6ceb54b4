Baoweave receive front end
==========================

Baoweave is a two-antenna receive front end for the 915 MHz ISM band, built from SKY130 1.8 V
devices. It places a spatial notch on a blocker before any voltage gain. Each antenna drives a
resistive-feedback inverter LNTA cut into binary segments of 1, 2, 4 and 8 unit slices. Every
segment has its own 4-phase passive mixer, and a static quadrant router sends the segment's
downconverted current to the I+, Q+, I- or Q- summing node of one shared inverter TIA. The quadrant
codes of the two paths set a complex weight for each antenna, and the two paths' currents cancel
at the TIA virtual ground, so the blocker never swings a high-impedance node. The notch is
untrimmed, and one code pair serves every corner.

A slice-walk sequencer in SystemVerilog sits between the code pins and the routers. In normal
operation it passes the pin codes through. In production test it enables one segment at a time, so
that a CW tone measures every segment's weight.

Block diagram
-------------

::

   rf1 ─ rf_esd ─ slice_array (drawn)  ─segments 1,2,4,8─► rx_path (4 quadrant routers) ───┐
   rf2 ─ rf_esd ─ slice_array_p2       ─segments 1,2,4,8─► rx_path (4 quadrant routers) ───┤
                    ▲ LNTA PMOS line ◄── bias_gen ──► TIA headers, park_bias    ▲          │
   clk_i, clk_q ──► lo_gen ──lo0..lo3 (25 %)──► both arrays                     │ codes    │ ip qp in qn
   p1_*, p2_*, walk, strobe, resetn ──► walk_sequencer ─────────────────────────┘          │
                                                                                           ▼
   rsel, csel, walk (buffered) ────────────────────────────────────────────► tia (I), tia (Q) ──► out_ip out_in out_qp out_qn

Path 1's slice array is drawn and extracted. Path 2 uses the array's schematic under the name
``slice_array_p2``, with the wire loads of path 1's extraction, so the two paths differ only by what
the extraction adds beyond that.

Ports of ``baoweave_rx``
------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Port
     - Direction
     - Function
   * - ``rf1``, ``rf2``
     - in
     - Antenna inputs, 50 Ω, AC-coupled on chip. Each has a primary ESD diode pair to vdd and vss.
       The supply clamp belongs to the pad ring.
   * - ``clk_i``, ``clk_q``
     - in
     - 915 MHz quadrature clocks, 50 % duty, 0 to vdd, clk_q lagging clk_i by 90°
   * - ``out_ip``, ``out_in``, ``out_qp``, ``out_qn``
     - out
     - Differential I and Q outputs, for a 0.5 pF load each
   * - ``p1_q0`` … ``p1_q7``, ``p2_q0`` … ``p2_q7``
     - in
     - Quadrant code of each path, two bits a segment, segment 1 in bits 1:0 up to segment 8 in
       bits 7:6 (0 to 3 for I+, Q+, I-, Q-)
   * - ``p1_park0`` … ``p1_park3``, ``p2_park0`` … ``p2_park3``
     - in
     - High sends that segment to the park node
   * - ``rsel0`` … ``rsel2``, ``csel0`` … ``csel2``
     - in
     - TIA feedback R and C codes, 7 the largest. The top setting is rsel = 7 with csel = 0.
   * - ``walk``
     - in
     - Slice-walk mode. The sequencer then owns the router codes, the TIA current is doubled and
       the R code is forced to 0.
   * - ``strobe``
     - in
     - Tester strobe. Each rising edge in walk mode advances the sequencer by one step.
   * - ``resetn``
     - in
     - Reset of the slice-walk sequencer, active low
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V nominal

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - °C
   * - LO frequency (clk_i, clk_q), 915 MHz ISM band
     -
     - 915
     -
     - MHz
   * - Source impedance at rf1 and rf2
     -
     - 50
     -
     - Ω
   * - Load on each output
     -
     - 0.5
     -
     - pF

The corners are tt (1.8 V, 27 °C), ss_cold (ss devices, 1.62 V, -20 °C, resistors and capacitors
low) and ff_hot (ff devices, 1.98 V, 85 °C, resistors and capacitors high). Every figure below was
taken with a 925 MHz tone, so the IF is 10 MHz.

Electrical characteristics
--------------------------

All figures come from the clean-clone CI run of ``signoff run`` on commit ed9885d. In the
receiver's benches path 1's slice array is the extracted layout and path 2 the schematic with the
extraction's loads, marked "extracted" below, and the sequencer's RTL runs inside the receiver. The
block benches of the TIA and the LO generator simulate schematics.
Typical is the tt corner, and min and max are taken over the three corners.

.. list-table::
   :header-rows: 1
   :widths: 28 22 8 8 8 11 15

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Source
   * - Notch depth (dB)
     - 45° tone, notch pair against both paths in phase
     - 29.2
     - 31.7
     - 35.2
     - ≥ 20
     - extracted
   * - Conversion gain (dB)
     - 50 Ω source to differential I, both paths in phase, top TIA setting
     - 35.3
     - 42.6
     - 43.0
     - ≥ 26
     - extracted
   * - Supply rejection at 10 MHz (dB)
     - differential, referred to the conversion gain
     - 49.6
     - 60.8
     - 61.5
     - ≥ 40
     - extracted
   * - Supply rejection with mismatch (dB)
     - 4 fixed-seed samples each at ss_cold and ff_hot (ss_cold sample 2 gave no figure); over
       16 samples each (``doc/records/psrr_mismatch.txt``) the worst is 43.9
     - 48.5
     - 
     - 63.3
     - ≥ 40
     - extracted
   * - Slice-walk error, 2-unit segment (%)
     - against twice the 1-unit segment
     - 0.0
     - 0.9
     - 1.5
     - ≤ 10
     - extracted
   * - Slice-walk error, 4-unit segment (%)
     - against four times the 1-unit segment
     - 0.1
     - 1.9
     - 2.8
     - ≤ 10
     - extracted
   * - Slice-walk error, 8-unit segment (%)
     - against eight times the 1-unit segment
     - 0.7
     - 3.7
     - 5.3
     - ≤ 10
     - extracted
   * - Noise figure, estimate (dB)
     - DSB, both paths in phase, at -20 and 85 °C
     - 6.51
     - 6.90 to 7.28
     - 8.16
     - ≤ 9 (8.5 target)
     - extracted
   * - Supply power (mW)
     - LO running, tt only, 1.8 V
     - 
     - 36.4
     - 
     - ≤ 40 (37 own)
     - extracted
   * - LO generator current (mA)
     - into the extracted LO lines, tt, 1.8 V
     - 
     - 4.41
     - 
     - ≤ 4.5 (own)
     - schematic
   * - LNTA current at 1.62 V (%)
     - against 1.8 V, same corner, at -20 and 85 °C
     - 95.6
     - 95.7 to 96.4
     - 96.6
     - ≥ 90 (own)
     - extracted
   * - Start-up (ns)
     - bias lines (LNTA PMOS line, TIA header line, both arrays' pg, park), LNTA input, I+
       summing node, out_ip and out_qn each within 10 mV of its final value, timed from the end of
       a 200 ns supply ramp, clocks held
     - 679
     - 724
     - 900
     - ≤ 1000
     - extracted
   * - Start-up at 1.62 V (ns)
     - ff_hot only, 200 ns ramp to 1.62 V, the same nodes each within 10 mV of its final value,
       timed from the end of the ramp, clocks held
     - 
     - 
     - 931
     - ≤ 1000
     - extracted
   * - Input return loss, in phase (dB)
     - 925 MHz, both paths at the corner code
     - 11.5
     - 14.3
     - 14.3
     - ≥ 10
     - extracted
   * - Input return loss, notch codes (dB)
     - 925 MHz, notch pair
     - 7.9
     - 11.5
     - 13.7
     - ≥ 10
     - extracted
   * - Quadrature phase error (°)
     - Q against I at the corner code
     - 0.09
     - 0.09
     - 0.12
     - ≤ 5
     - extracted
   * - Quadrature gain error (dB)
     - Q against I at the corner code
     - 0.00
     - 0.29
     - 0.29
     - ≤ 0.5
     - extracted
   * - TIA step overshoot (%)
     - worst of the extreme R and C codes, 30-unit and 1-unit sources
     - 4.0
     - 7.1
     - 8.2
     - ≤ 15
     - schematic
   * - LNTA step overshoot (%)
     - into its mixer load
     - 0
     - 0
     - 0
     - ≤ 15
     - extracted
   * - Smallest LO phase gap (ps)
     - at the switches' turn-on level into 315 fF a line, at 1.62 and 1.98 V
     - 9.9
     - 24.5 to 72.6
     - 112.6
     - ≥ 0
     - schematic
   * - TIA input impedance in walk mode (Ω)
     - 10 MHz, R code pins at 7, at 1.62 and 1.98 V
     - 18.6
     - 22.4 to 25.6
     - 33.3
     - ≤ 40
     - schematic
   * - In-notch B1dB (dBm)
     - blocker desensitising the wanted signal by 1 dB, from the model
     - -11.4
     - -9.5
     - -8.4
     - ≥ -25 (stretch)
     - model
   * - Model against transistors, conversion gain (dB)
     - both paths in phase, top TIA setting
     - 0.09
     - 0.25
     - 0.25
     - ≤ 1
     - model

Supply power with the LO running and both paths in phase, from ``make power-table`` on commit
0397227 (``doc/records/power.txt``, a 30 ns receiver transient averaged over ten LO periods, path 1
extracted). At tt and 1.8 V it agrees with the gain bench within 0.01 mW. The locked row bounds tt
at 1.8 V only; holding 40 mW at 1.98 V as well remains a goal.

.. list-table:: Supply power (mW)
   :header-rows: 1

   * - Corner
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - tt, 27 °C
     - 30.6
     - 36.4
     - 42.5
   * - ss, -20 °C, R and C low
     - 30.6
     - 36.9
     - 43.4
   * - ff, 85 °C, R and C high
     - 31.4
     - 37.2
     - 43.2

The noise figure is an estimate from ``.noise`` with the mixer frozen in one phase, scaled by the
folding factor of a 25 % four-phase mixer (π²/8 on the RF-side terms, with the baseband terms
referred through the mixer's conversion of √2/π), because ngspice has no periodic noise analysis.
The model's noise equation (``baoweave_model.noise``) combines the two sides. Its
worst case is ss_cold at 85 °C, and the typical column gives tt at both temperature ends.

One row is not met. Under the notch codes the input return loss is 7.9 dB at ff_hot against
10 dB (11.5 dB at tt and 13.7 dB at ss_cold). The notch codes quieten the summing nodes, which
lowers the LNTA's mixer-side load and raises its input impedance. With both paths in phase the
return loss holds 10 dB at every corner. The design notes record the attempts, and the row stands
open in the sign-off.

Supply rejection with mismatch holds 40 dB in every one of 16 fixed-seed samples at ss_cold and at
ff_hot (worst 43.9 dB at ss_cold, 54.7 dB at ff_hot). The run of ss_cold sample 2 in the CI above
stopped under KLU and gave no figure (46.2 dB in the 16-sample record). The receiver benches now
repeat such a run with Sparse. The remaining leak at ss_cold comes from both arrays' supply, which
the LO's I phases turn differential (see the design notes, "Supply rejection with mismatch").

The model predicts the conversion gain from block runs at each corner (the paths as Norton sources
at the summing nodes, the TIA's input impedance and transimpedance) and is compared with a receiver
transient at the same corner. With the blocker in the notch the TIA sees only its residual, while
each LNTA sees all of it, so the LNTA sets the in-notch compression. The model takes it from a
bench of path 1's LNTA alone, with the ESD pair as its capacitance, whose curve is shown below.

Notch code pair
---------------

A path's weight is the sum of its segments' contributions, where segment s in quadrant q adds
s·exp(-jqπ/2) units. The 256 codes of a path lie on a 16 by 16 grid turned by 45°. For a tone that
reaches rf2 lagging rf1 by φ, the output follows w1 + w2·exp(-jφ), and the notch depth is the ratio
of the output with both paths at w1 to the output with the pair (w1, w2).

The pair is chosen by an exhaustive search over all 65,536 pairs, with both weights kept on or
outside the grid's inscribed circle (10.6 units) so that the wanted beam stays within 3 dB of the
corner gain. The real weights differ from the ideal grid by several percent, which is more than the
grid's own quantisation, so the search runs on weights fitted per segment and per quadrant at tt,
ss_cold and ff_hot (``make weight-fit``). It keeps the pair whose shallowest corner, worse of I and
Q, is deepest. Nothing is trimmed, so that one pair serves every corner.

The search picked codes 241 and 65 (path 1 at 2 + 11j units, path 2 at 6 − 9j units), which is
the ideal grid's best pair, 6 and 150, turned by a quarter turn in both paths. The fit predicted
27.1 dB at its shallowest corner (ff_hot), and the notch bench measured 26.8 dB there. The fitted
weights do not add exactly, because the segments interact through the summing nodes at tt and
ff_hot, so the fit ranks pairs only roughly and every pair is confirmed by the notch bench. The
benches read the pair from ``benches/notch_codes.inc``, whose header names the fit's run.

Curves
------

Each picture names in its footer the run or the weights that it was drawn from. ``make plots``
draws them all, and fails if any of them cannot be drawn.

.. figure:: plots/beam_pattern.png

   Model output against inter-element phase at each fitted corner, for the notch pair (solid) and
   both paths at path 1's code (dashed), from the fitted weights.

.. figure:: plots/notch_vs_angle.png

   Model notch depth against the blocker's angle, with the search's own pair at each angle, for
   each fitted corner and the shallowest of them. The fitted weights ignore the interaction
   between segments, so a point can be several dB off the transistors (design notes, "Weight
   fit"), and the curve shows the trend rather than a guaranteed depth.

.. figure:: plots/in_notch_compression.png

   Gain change of a -50 dBm probe at 950 MHz against the power of a 925 MHz blocker, at path 1's
   extracted LNTA with its mixer held in one phase, from the model's LNTA bench at each corner.

.. figure:: plots/gain_corners.png

   Conversion gain at each corner from the transistor-level benches (path 1 extracted) and from
   the model's prediction.

.. figure:: slice_array_layout.png

   The drawn slice array of path 1, a 3 × 5 common-centroid grid of unit slices in a ring of
   dummy slices.

Slice-walk production test
--------------------------

The slice walk checks every segment of both arrays with one CW tone, without any trim or on-chip
measurement. A 925 MHz tone is applied to both antenna inputs at about -50 dBm available, and the
clocks run at 915 MHz.

1. Hold ``resetn`` low and raise ``walk``. The TIA current doubles, the R code goes to 0 whatever
   the pins say, and every segment of both paths is parked.
2. Release ``resetn``. Nothing changes until the first strobe.
3. Each rising edge of ``strobe`` advances one step. The step number k runs from 0 to 31 and reads
   as the 5-bit field {path, quadrant, segment}: bit 4 selects the path (0 for path 1), bits 3:2 the
   quadrant (I+, Q+, I-, Q-) and bits 1:0 the segment (1, 2, 4 and 8 units). Only the selected
   segment is connected, and every other segment of both paths is parked.
4. After each strobe the tester waits for the output to settle (60 ns in the testbench) and then
   measures the 10 MHz IF tone at the differential I output (``out_ip``, ``out_in``) over one IF
   period (100 ns).
5. After step 31 the next strobe parks every segment again until ``walk`` or ``resetn`` falls.
   Lowering ``walk`` hands the codes back to the pins, and the next entry into walk mode starts at
   step 0.

For example, the first four strobes select path 1's segments of 1, 2, 4 and 8 units in I+ (steps 0
to 3), and strobes 17 to 20 do the same for path 2. Because a quadrant's four segments take
consecutive steps, one run measures all four under the same conditions.

The tester compares the IF amplitude of the 2, 4 and 8-unit segments with 2, 4 and 8 times that of
the 1-unit segment of the same path and quadrant, and must find each within 10 %. The phase of a
segment should turn by -90° from one quadrant to the next, which the sign-off does not check. The
sign-off ``walk`` bench runs the sequencer's RTL inside the receiver transient and measures path
1's four segments in I+ at each corner, which gives the slice-walk rows of the table.

Layout
------

The slice array of path 1 is drawn by a klayout.db script from the kit's device cells and is
checked with KLayout and Magic DRC and netgen LVS. The 15 unit slices sit in a 3 × 5 grid with the
1-unit slice in the centre, and the other segments take pairs that are symmetric about the centre,
so all four segments share one centroid::

   s8 s8 s4 s8 s8
   s4 s2 s1 s2 s4
   s8 s8 s4 s8 s8

A ring of 20 dummy slices surrounds the grid. Every segment output runs the full row past every
unit, and the LO and PMOS gate tracks run past every real unit to the last real column. The array
covers 84,048 µm². Its picture is in the curves above.
