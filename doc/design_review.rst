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
     - Project rows ``input_match`` on ``gain`` (10.9 dB at ff_hot, met) and ``input_match_notch``
       on ``notch`` (6.8 dB at ff_hot, open and on the pending list, see the design notes).
   * - 14
     - The untrimmed notch is never simulated with mismatch, although it is the figure that
       matching decides.
     - serious
     - Fixed-seed mismatch samples of ``notch`` at ss_cold and ff_hot, as a make target whose
       output is recorded. About two CPU hours, too long for CI.
     - ``make notch-mismatch``, recorded in ``doc/records/notch_mismatch.txt``: the worst sample
       gave 25.7 dB at ss_cold and 23.4 dB at ff_hot (schematic).
