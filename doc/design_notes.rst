Design notes
============

These notes keep what went wrong while the receiver was built, why, and what was changed. Figures
are schematic simulations at the typical corner unless a note names another corner.

Simulation cost
---------------

The first whole-receiver deck holds about 700 MOSFETs (660 below ``baoweave_rx`` outside
``lo_gen``, 40 in ``lo_gen``). The routers take 384 of them, of which 224 are static decoder gates.

A ``tran 10p`` run, which caps the step at 10 ps, took 3,630 time points for 30 ns and 80 s of CPU,
2.6 s per simulated nanosecond. With ``tran 50p`` the simulator chose 1,738 points for the same
30 ns, and the run took 1.45 s per nanosecond, so a 280 ns transient costs about 7 minutes. That is
1.3 times the plan's 1.1 s per nanosecond. The benches use ``tran 50p`` and leave the step to the
simulator's error control.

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

Netlists and decks
------------------

- A reason written on a ``+`` continuation line became part of the device line. Reasons now sit
  on a comment line above the device, or after ``$`` on the same line.
- In ngspice control scripts ``$path.$cap`` reads as one variable name. The noise deck builds
  instance names with ``{$path}.{$cap}``.
- ``meas`` in a control block prints its own ``name = value`` line, which sign-off reads as a
  figure. Only figures with a row are judged, so these extra lines do no harm.
