Design review
=============

The architecture was reviewed before any circuit was drawn, by readers who had only the
specification and the plan. The table keeps each fault they could show, what the plan does about
it, and the bench or test that exercises it now. Figures quoted here are schematic simulations at
the typical corner unless a row says otherwise, from the CI run of ``signoff run`` on commit 71f9629
or, for block benches without a row (``lnta``, ``tia_zin``), from ``signoff sim`` on that commit. The second table holds the later cases that were
checked against the built circuit.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The gain equation left out the matched input current that flows through the LNTA feedback
       resistor against Gm. The ss_cold gain then came to 24 to 25 dB against the 26 dB row.
     - serious
     - Gain written as 2·(√2/π)·(Gm − 1/Rs)·ηo·ηb·Rf, with Gm raised and the TIA input impedance
       budgeted as part of the gain.
     - ``gain`` at every corner. The ``lnta`` block bench prints the transconductance that the
       array delivers into a short (``gm_ms``, 43 mS at tt) and its current. It has no row, so
       sign-off skips it, and it is run with ``make sim BENCH=lnta``.
   * - 2
     - The noise budget used voltage-mode LNA terms. Into an 85 Ω load the LNTA drain noise and
       its feedback resistor are not suppressed, and the estimate rose to about 10 dB.
     - serious
     - Gm·Rs of at least 2.5, RF-side terms taken from the LNTA with its real load.
     - ``noise`` at every corner, at -20 and 85 °C.
   * - 3
     - A self-biased LVT inverter across 1.8 V gives about 8 S/A, so 40 mS would cost 45 mW.
     - serious
     - PMOS headers fed from a constant-gm reference (``bias_gen``).
     - ``gain`` prints ``power_mw``. The ``lnta`` bench prints the array current ``idd_ma``
       (3.5 mA at tt, 2.4 mA at ss_cold, where the header leaves saturation).
   * - 4
     - A frozen-mixer .noise read at 10 MHz sees the MIM coupling capacitors at 0.5 to 1 kΩ and
       inflates the TIA term about 3000 times.
     - serious
     - RF-side terms read at 925 MHz. Baseband terms read at 10 MHz with the RF coupling and
       bypass capacitors scaled by 92.5. The deck states its folding and conversion factors.
     - ``noise``, which also prints the gain that its method implies (``implied_gain_db``) for
       comparison with ``gain``.
   * - 5
     - Parking units in slice-walk mode leaves the 8-unit segment against its own baseband
       resistance. With 100 to 160 Ω at the summing node the 8-unit error reached 10 to 14 %.
     - serious
     - Walk doubles the TIA current and forces the R code to 0 inside the TIA, for a summing-node
       impedance of 40 Ω or less.
     - ``walk`` at every corner, run with the R code pins at 7. The project row
       ``walk_summing_impedance`` holds the summing-node impedance at 10 MHz in walk mode from
       ``tia_zin`` to 40 Ω (30 Ω at ff_hot).
   * - 6
     - Standard-threshold TIA inverters at L = 0.5 µm need about 1.72 V of Vtn + \|Vtp\| at ss
       and -20 °C, above the 1.62 V supply.
     - serious
     - LVT TIA devices on a header. ``park_bias`` is a scaled copy of one TIA half.
     - ``gain`` and ``startup`` at ss_cold. ``tia_zin`` prints the TIA current (2.9 mA a pair at
       ss_cold).
   * - 7
     - The TIA feedback factor rises about eightfold when a one-unit segment replaces the 30 units
       on its summing node, and the overshoot doubled.
     - serious
     - A fixed minimum Cf sized for the one-unit case.
     - ``tia_step``: the four extreme R and C codes with a 30-unit and a one-unit source, plus the
       one-unit source in walk mode.
   * - 8
     - The transients were too short for 80 ns of settling and two IF periods, and the netlist
       was nearer 900 MOSFETs, so CI would have needed more than 240 CPU minutes.
     - serious
     - 280 ns transients for ``notch`` and ``gain``, 180 ns for ``walk`` and ``psrr``, and a
       netlist held near 700 MOSFETs.
     - The first whole-receiver deck was timed (design notes). The benches of one whole sign-off
       run took 24 minutes on 8 cores.
   * - 9
     - The notch allocation used 2 % for quantisation, but the chosen pair leaves 3.7 %. In the
       worst alignment the error sum came to 20.5 dB, not 24.5 dB.
     - minor
     - Real residual of the code pair and a linear sum of the errors.
     - ``notch`` at every corner. ``test_weights.py`` checks the pair's ideal depth of 34.0 dB.
   * - 10
     - Complements made on chip reach the gating one inverter late, so the 25 % phases get
       alternating gaps and overlaps.
     - minor
     - True and complement paths of equal depth, non-overlap set in the final drivers.
     - ``lo_phases`` prints the four widths and the smallest gap at each corner. The project row
       ``lo_nonoverlap`` holds the gap above zero (11 ps at tt).

Later cases
-----------

A second reading of the plan found the cases below. Each was checked against the circuit with the
shortest run that shows it, and each that held is kept here with the project's own row or run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 11
     - Slice-walk mode raised only ``walk`` and left the R code at the pins. At rsel = 7 the
       summing node stays near 170 Ω, and the 8-unit ratio would miss by about 19 %, while a
       walk bench that sets rsel = 0 itself passes.
     - serious
     - ``walk`` forces the effective R code to 0 inside ``tia``, whatever the pins hold.
     - ``walk`` runs with the R code pins at 7. ``tia_zin`` prints ``zin_walk_ohm`` with rsel = 7 on
       the pins (24 Ω at tt).
   * - 12
     - No figure compared Q with I, so swapped Q wires, which conjugate I + jQ and select the image,
       would pass every row.
     - serious
     - The gain bench measures the Q lead and the Q to I gain ratio. The notch bench reports the
       lower of the I and Q depths.
     - Project rows ``quadrature_phase`` (5° at most) and ``quadrature_balance`` (0.5 dB at most)
       on ``gain``; ``notch.depth_db`` is the worse channel.
   * - 13
     - The match depends on the code. Under the notch codes the blocker currents cancel at the
       summing nodes, the LNTA load falls, and Zin rises. No bench reported Zin.
     - serious
     - Zin is taken at 925 MHz from the antenna pin voltage and the current in the 50 Ω source in
       both the in-phase and the notch runs, and held to 10 dB of return loss.
     - Project rows ``input_match`` on ``gain`` and ``input_match_notch`` on ``notch``. With the
       ESD diodes, path 1 extracted and the segment lines' hold capacitors: 9.6 dB and 6.2 dB at
       ff_hot (``signoff sim`` on 69e8bc8), both open and on the pending list (design notes).
   * - 14
     - The untrimmed notch is never simulated with mismatch, although it is the figure that
       matching decides.
     - serious
     - Fixed-seed mismatch samples of ``notch`` at ss_cold and ff_hot, as a make target whose
       output is recorded. About two CPU hours, too long for CI.
     - ``make notch-mismatch``, recorded in ``doc/records/notch_mismatch.txt``: on commit 69e8bc8
       with path 1 extracted the worst of four samples gave 38.0 dB at ss_cold and 26.5 dB at
       ff_hot (25.7 and 23.4 dB on the first circuits' schematic).

Review of the first circuits
----------------------------

The first circuits were read as at a design review, with their netlists, benches and a clean-clone
CI run. Each finding below was repaired in the circuits that followed, and rows 22 to 24 came with
the model, its weight fit and the sequencer.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 15
     - The unit feedback resistor was res_high_po 1 µm wide, a width the kit neither draws nor
       extracts, so the drawn array could never match the schematic.
     - serious
     - 1.41 µm wide, 3.0 kΩ, match, gain, noise and notch rerun.
     - ``lvs`` of ``signoff/slice_array.toml`` (resistor kind and size), and the receiver rows on
       the extracted array.
   * - 16
     - Six MIM capacitors were larger than the kit's 30 × 30 µm unit, and the input capacitor's
       bottom plate put about 0.2 pF on one path and not the other, which moved the notch by
       about 2.4 dB.
     - serious
     - Arrays of kit units in schematic and layout. The bottom plate faces the pin. Path 2 takes
       its loads, the plate among them, from path 1's extraction.
     - ``drc`` and ``lvs`` of the drawn array; ``tests/test_extracted_loads.py`` and
       ``tests/test_generated.py`` for path 2's loads; ``notch`` on the extracted array.
   * - 17
     - The antenna pins reached 30 thin-oxide gates a path through the input capacitor with no ESD
       path.
     - serious
     - A primary diode pair at each pin (``rf_esd``, 0.23 pF). The supply clamp is the pad ring's.
       The match was retuned with the diodes and the plate in place (design notes).
     - ``input_match`` on ``gain`` at every corner; the return loss is open at ff_hot
       (``signoff/pending``).
   * - 18
     - The noise estimate counted the bias generator at RF only, so in the baseband run it was
       counted nowhere, and the row was met only because of that. Recounted, the estimate was 13.9
       to 16.0 dB.
     - serious
     - Every device counted on the side where its noise enters, the bias core on both. The TIA
       line's noise cut at its source by a larger line current and a header gate filter of 95 to
       147 ns.
     - ``noise`` at every corner and both temperature ends; ``tests/test_noise.py`` checks which
       side each block and bias line counts on.
   * - 19
     - The code search's command line failed on every ``--phase`` value, a missing folder for
       ``--write`` ended in a traceback, and an empty ``--write`` printed instead of refusing.
     - minor
     - The angle is parsed once by argparse, and bad input fails with a one-line error.
     - ``tests/test_weights.py`` runs the command line at 30° and -60° and on five bad inputs.
   * - 20
     - On a fresh machine ``make test`` stopped on a missing pytest, and ``make notch`` simulated a
       stale path-2 netlist after an edit and printed nothing for minutes.
     - minor
     - The Makefile builds its own venv with the pinned packages. Path 2's netlist depends on its
       sources and its generator. ``make notch`` says what it runs and how long it took.
     - ``.ci/run`` on a clean clone with an empty HOME; ``tests/test_generated.py``.
   * - 21
     - A symmetric baseband equivalent or a noise transient would replace the frozen-phase
       ``.noise`` that the specification sets, and a transient precise to 0.5 dB would cost about
       170 CPU minutes.
     - medium
     - The frozen-phase estimate stays, every device counted on its side, and the bias line's
       noise made small before any cancellation.
     - ``noise``.
   * - 22
     - A code pair whose ideal residual is zero reached only 22.3 to 22.8 dB at tt and ff_hot on the
       first schematic. The vector modulator's own weight error, about 7 % of the path weight, is
       larger than the 3.7 % quantisation on which the code search was based.
     - serious
     - The weight of every segment in every quadrant of both paths is fitted at the three corners,
       and the search keeps the pair whose shallowest corner is deepest. The cause is taken from
       the fit (design notes, "Weight fit").
     - ``make weight-fit``, recorded in ``doc/records/weight_fit.txt``; ``tests/test_fit.py`` (a
       doubled path, a swapped quadrant, the minimax choice in both orders); ``notch`` at every
       corner with the committed pair.
   * - 23
     - With the model, its fault and a walk bench that restarts the sequencer for every segment, CI
       came to about 37 minutes at the measured 1.45 s of CPU per simulated nanosecond.
     - serious
     - Path 1's four segments of one quadrant take consecutive steps, so one sequenced ``walk`` run
       a corner measures all four. The model compares its gain with a one-period transient, and
       the circuit fault that moves a model figure is aimed at ``lo_phases``, a 2 s bench.
     - CI wall time, reported with each change to CI (design notes, "CI time").
   * - 24
     - A weight fit that isolates a segment by parking the others changes its share of the
       summing-node current. At rsel = 7 the 8-unit segment reads 19 % low, an error that normal
       operation does not have.
     - serious
     - The fit runs in normal mode and compares codes: a base code and three quadrant moves a
       segment, 13 code sets a path, the two paths sharing runs on tones at 10 and 20 MHz.
     - ``benches/weight_fit.sp`` and ``make weight-fit``.

Review of the first release candidate
------------------------------------

The circuits that first met every locked row with path 1 drawn were read again: netlists, benches,
operating points at the worst corners and a trial as a new user would make it. The rows below are
the faults on power and headroom, which the work since has addressed. Figures of the fix come from
the runs named in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 25
     - The LNTA header left saturation at 1.62 V, with 96 mV across it at ss and -20 °C, so the
       array drew 54 % of its programmed current there and 63 % at ss and 85 °C. That starvation
       set the noise margin, and no row held it.
     - serious
     - The header is gone. Each unit PMOS is a current source with its gate on ``pg``, coupled to
       the input by 15 pF and biased from a line that a replica inverter and an amplifier hold to
       the reference current at the unit's own drain voltage.
     - ``lnta_current_low_supply`` (``lnta``, array current at 1.62 V against 1.8 V, at least
       90 %) at every corner and both temperature ends.
   * - 26
     - Power at tt was 46.5 mW at 1.98 V, and the LO took 6.6 mA of 21.75 mA at 1.8 V to drive
       0.43 pF lines. The locked row judges tt at 1.8 V only, which it met by 0.7 mW.
     - serious
     - 3 µm mixer switches, LO tracks of minimum width without shields of their own and stopped at
       the last real column (127 fF a line in place of 187 fF), and a smaller LO generator. The
       project row ``power_margin`` holds 37 mW at tt, and ``make power-table`` records power at
       every corner and both supply ends for the datasheet.
     - ``power_margin`` and ``power`` on ``gain``; ``lo_phases`` prints the LO current;
       ``doc/records/power.txt``.
   * - 27
     - The noise estimate had 0.09 dB of margin, inside the method's own spread: at ss and 85 °C
       one TIA input device counted 1.0 of noise factor and its twin 0.05, because the frozen phase
       turns the header's common-mode noise differential.
     - medium
     - The LNTA keeps its current at 1.62 V, the TIA line's filter resistor is doubled, and the
       ``pg`` resistor is sized for noise as well as start-up. A symmetric cross-check,
       ``nf_symmetric_db``, is printed beside the estimate and gates nothing.
     - ``noise`` at every corner and both temperature ends; the crossed-corner sweep.
   * - 28
     - ``lo_nonoverlap`` measured the gap at vdd/2. At ff_hot and 1.98 V a 16.7 ps gap there was
       0.2 ps where the switches start to conduct.
     - minor
     - The bench finds the switch turn-on level at each corner from transistors (the summing-node
       level of a ``park_bias`` copy plus a diode-connected switch at 0.1 µA a square) and measures
       widths and gaps there.
     - ``lo_nonoverlap`` and ``lo_nonoverlap_supply``; ``tests/test_lo_phases.py``.
   * - 29
     - The LO could not reach 4 mA with the array as drawn: 0.43 pF of line and 0.16 pF of 3 µm
       switch gate a phase take 3.9 mA for the loads alone.
     - serious
     - The LO tracks were redrawn, and the LO generator was resized for the extracted 315 fF a
       line. Its budget is 4.5 mA.
     - ``lo_phases`` (``idd_ma``) into the extracted load.
   * - 30
     - The power target did not close at 1.98 V: 20.5 mA at 1.98 V is 40.6 mW even with every
       current held.
     - serious
     - The locked row stays at tt and 1.8 V with 3 mW of margin. Power at 1.98 V is printed in the
       datasheet and kept as a goal.
     - ``make power-table``.
   * - 31
     - The noise bench had never run at the crossed corners, where fs at 1.62 V and 85 °C read
       8.99 dB against 9 dB. At fs, 1.62 V and -20 °C the noise deck hung, because its second
       analysis met the sequencer's Icarus run a second time.
     - serious
     - Each analysis of the noise deck runs in its own ngspice process, and the crossed-corner
       sweep runs the noise bench at every crossing.
     - ``noise``; ``make crossed-corners`` (``doc/records/crossed_corners.txt``).

Review of the power and headroom landing
----------------------------------------

The split-gate LNTA, the replica-servoed LNTA line and the 4.41 mA LO generator were read again,
with block benches at ss_cold and ff_hot at both supply ends and the psrr ripple deck run with the
ripple on one supply domain at a time. A reviewer then read the plan for supply rejection and CI
time by hand calculation from the measured figures. Rows 36 to 41 are that plan's faults.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 32
     - Supply rejection with mismatch fell to 38.7 dB at ss_cold (sample 4), and a schematic split
       run put most of the leak on the LO generator's supply, not on the unit PMOS as the design
       notes said.
     - serious
     - ``make psrr-split`` runs the ripple on one domain at a time, path 1 extracted. On the
       failing sample the LO drivers' domain leaked 0.845 V/V on Q through the TIA's offset,
       whose mismatch m-copies had drawn at one finger's size. Multiplied devices now give mult as
       well, and the leak fell to 0.024 V/V. The LO generator was not changed (see the design notes
       for the changes tried).
     - ``supply_rejection_mismatch``; ``doc/records/psrr_split.txt`` before and after;
       ``make psrr-mismatch`` (``doc/records/psrr_mismatch.txt``).
   * - 33
     - The locked row ``supply_rejection_mismatch`` was moved into ``signoff/pending`` when it
       regressed, so CI went green on a locked row once met.
     - serious
     - The row is mended in the circuits and has left the pending list.
     - ``supply_rejection_mismatch`` in CI.
   * - 34
     - CI took 5,848 s on 8 cores and 663.8 CPU minutes, and the benches' time limits had been
       raised to let it pass. ngspice used Sparse unless told otherwise.
     - serious
     - KLU in every transient deck (Sparse for ``.noise``), shorter receiver runs, limits as hang
       guards, and a CPU table by bench and corner printed by ``.ci/run``.
     - ``.ci/run`` (CPU time and the table); the design notes' CPU table.
   * - 35
     - The ``bias`` bench drove one unit PMOS gate from ``vbp`` without the ``pg`` networks, so it
       read 54 %/V of current ripple at ss_cold where the loaded line gives another figure.
     - minor
     - Both arrays' ``pg`` networks and the units' own inverter load the line, and the unit
       current is read through ``pg``.
     - ``bias`` (``vbp_follow_pct``, ``pg_follow_pct``, ``supply_sens_pct_per_v``).
   * - 36
     - At ff_hot and 1.62 V the replica amplifier's tail has 80 mV across it and sits in triode,
       so the loop gain there is 21 dB against 29 to 30 dB at ss_cold.
     - minor
     - Not addressed in this work, and the loop gain was not measured again. The array current
       at 1.62 V still holds its row.
     - ``lnta_current_low_supply``; ``lnta_step``.
   * - 37
     - The power budget does not close once the TIA grows to 8 mA: 39.65 mW against the project's
       37 mW row.
     - serious
     - Budgeted from the measured currents. Nothing here added current, so the TIA work starts
       from 0.35 mA of room and must take more from the LNTA or the LO.
     - ``power_margin``; ``lo_current``.
   * - 38
     - KLU and the savings then named did not reach 300 CPU minutes (about 380 with KLU alone).
     - serious
     - The CPU table first, then the psrr bench in one run, the notch reference over one IF
       period and a shorter walk run.
     - ``.ci/run``; the design notes' CPU table.
   * - 39
     - Time limits of twice a bench's tt CPU tripped on a loaded machine, where load also inflates
       CPU time.
     - medium
     - Each receiver bench's limit is about four times its slowest corner's measured CPU, as a hang
       guard.
     - ``signoff/baoweave.toml``.
   * - 40
     - A stronger LO pull-up does not fit the budget (0.8 mA or more), and a passive filtered rail
       for the drivers needs nanofarads.
     - serious
     - No filtered rail and no drive change. The failing sample's LO leak was the TIA offset's.
     - ``psrr_split`` runs of ``lo_drive``.
   * - 41
     - The leak follows the phases' overdrive as well as their width, so phases at the rail would
       still leave most of it, while ``lo_phases`` would read near 0 ps/V.
     - serious
     - The cure is judged by each domain's leak in V/V from the split bench, with the LO's gating
       and its drivers as separate domains.
     - ``make psrr-split``.

Sequences of the slice-walk sequencer
-------------------------------------

The revised plan's reviewer worked the sequencer's sequences through by hand and found no fault.
Each is now run.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Sequence
     - Expected
     - Covered by
   * - Reset
     - Every output known. With walk low the pins pass through; with walk high every segment is
       parked.
     - ``sequencer_reset`` (Icarus, unknown outputs counted with the count register);
       ``sequencer_bench``
   * - First strobe
     - Step 0, path 1's 1-unit segment in I+, everything else parked, ``walk`` raised to the TIA
       from the moment the pin rises
     - ``sequencer_bench``; the ``walk`` bench, whose first window is this step
   * - The 32 steps
     - step = {path, quadrant, segment}, then every segment parked until walk or resetn falls
     - ``sequencer_bench`` checks all 32 steps with random pin codes and three strobes past the end
   * - Leaving walk mode
     - The pins pass through at once, strobes have no effect, and re-entry starts again at step 0
     - ``sequencer_bench``
   * - A strobe during reset
     - Ignored
     - ``sequencer_bench``

