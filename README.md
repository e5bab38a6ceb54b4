# Baoweave

Baoweave is a two-antenna receive front end for the 915 MHz ISM band, built from SKY130 1.8 V
devices. It places a spatial notch on a blocker before any voltage gain. Each antenna drives a
segmented inverter LNTA, every segment has its own 4-phase passive mixer, and a static quadrant
router sends each segment's current to the I+, Q+, I- or Q- summing node of one shared inverter TIA.
The two paths' currents cancel at the TIA virtual ground, so the blocker never swings a
high-impedance node. The notch is untrimmed, and one code pair, found by the model's exhaustive
search, serves every corner. The vector modulator follows the segmented constant-Gm design of "A 1
to 4 GHz reconfigurable 4x4 multi-beam MIMO receiver with segmented constant-Gm vector modulators
and current summing at the TIA input" (Section III), scaled down to two elements at 915 MHz.

```
 rf1 ─ rf_esd ─ slice_array (drawn)  ─segments 1,2,4,8─► rx_path (4 quadrant routers) ──┐
 rf2 ─ rf_esd ─ slice_array_p2        ─segments 1,2,4,8─► rx_path (4 quadrant routers) ──┤
                  ▲ LNTA PMOS line ◄── bias_gen ──► TIA headers, park_bias               │
 clk_i, clk_q ──► lo_gen ──lo0..lo3 (25 %)──► both arrays                 ip qp in qn ◄──┘
 p1_*, p2_*, walk, strobe, resetn ──► walk_sequencer ──codes──► both rx_path
 rsel, csel, walk (buffered) ─────────────────────────► tia (I), tia (Q) ──► out_ip out_in out_qp out_qn
```

## Ports of `baoweave_rx`

| Port | Direction | Meaning |
|---|---|---|
| `rf1`, `rf2` | in | antenna inputs, 50 Ω, AC-coupled on chip, each with a primary ESD diode pair to vdd and vss; the supply clamp belongs to the pad ring |
| `clk_i`, `clk_q` | in | 915 MHz quadrature clocks, 50 % duty, 0 to vdd, clk_q lagging clk_i by 90° |
| `out_ip`, `out_in`, `out_qp`, `out_qn` | out | differential I and Q outputs, for a 0.5 pF load each |
| `p1_q0` … `p1_q7`, `p2_q0` … `p2_q7` | in | quadrant code of each path, two bits a segment, segment 1 in bits 1:0 up to segment 8 in bits 7:6 (0 to 3 for I+, Q+, I-, Q-) |
| `p1_park0` … `p1_park3`, `p2_park0` … `p2_park3` | in | high sends that segment to the park node |
| `rsel0` … `rsel2`, `csel0` … `csel2` | in | TIA feedback R and C codes, 7 the largest; rsel = 7 with csel = 0 is the top setting |
| `walk` | in | slice-walk mode: the sequencer owns the router codes, and the TIA current is doubled with the R code forced to 0 |
| `strobe` | in | tester strobe; each rising edge in walk mode is one step of the slice walk |
| `resetn` | in | reset of the slice-walk sequencer, active low |
| `vdd`, `vss` | supply | 1.8 V nominal, 1.62 to 1.98 V |

The [datasheet](doc/datasheet.rst) gives the figures over the corners, the slice-walk test and
the curves that `make plots` draws.

## Results

Path 1's slice array is simulated as extracted from its layout in every receiver bench, and path 2
as its schematic with the loads of that extraction. The sequencer's RTL runs inside every receiver
bench through d_cosim. The figures come from the clean-clone CI run of commit 889b950 (`.ci/run`
with an empty HOME, 3,471 s on 8 cores, exit 0), and the run of commit e74a67f, which added the
model's noise equation, repeated every figure in 3,481 s: `SIGNOFF OPEN` for the receiver with only the two
listed return-loss rows open, `SIGNOFF PASS` for the drawn array, and all four planted faults
caught. The noise figure is an estimate from `.noise` with the mixer frozen in one phase.

| Row | Limit | Worst | Corner |
|---|---|---|---|
| `notch_depth_typical` | ≥ 20 dB | 28.5 dB | tt |
| `notch_depth` | ≥ 20 dB | 26.8 dB (ss_cold 49.1 dB) | ff_hot |
| `conversion_gain` | ≥ 26 dB | 37.3 dB | ss_cold |
| `supply_rejection` | ≥ 40 dB | 56.1 dB | ff_hot |
| `supply_rejection_mismatch` | ≥ 40 dB | 42.7 dB | ss_cold, sample 2 of 4 |
| `slice_walk_2` | ≤ 10 % | 2.4 % | ff_hot |
| `slice_walk_4` | ≤ 10 % | 4.3 % | ff_hot |
| `slice_walk_8` | ≤ 10 % | 6.7 % (tt 4.5 %) | ff_hot |
| `noise_figure` (estimate) | ≤ 9 dB | 8.90 dB | ss_cold, 85 °C |
| `power` | ≤ 40 mW | 39.3 mW | tt |
| `model_gain_agreement` | ≤ 1 dB | 0.45 dB (model 43.0, transistors 43.5 dB) | tt |
| `in_notch_b1db` (stretch, model) | ≥ -25 dBm | -14.1 dBm | ss_cold |
| `tia_stability` | ≤ 15 % | 8.2 % | ss_cold |
| `lnta_stability` | ≤ 15 % | 0 % | all |
| `startup` | ≤ 1000 ns | 860 ns | ff_hot |
| `sequencer_bench`, `sequencer_checks` | 0 failures, ≥ 16 checks | 0 of 53 | |
| `sequencer_reset` | 0 unknown outputs | 0 | |
| `sequencer_setup_slack`, `_hold_slack` | ≥ 0 ns | 57.4 ns (slow), 0.33 ns (fast) | 5 % derate |
| `sequencer_route_violations` | 0 | 0 | |
| `array_lnta_stability` (drawn array) | ≤ 15 % | 0 % | all |
| `input_match` (own) | ≥ 10 dB | 9.6 dB, missed | ff_hot |
| `input_match_notch` (own) | ≥ 10 dB | 6.2 dB, missed (tt 9.3 dB, also missed) | ff_hot |
| `quadrature_phase` (own) | ≤ 5° | 0.19° | ff_hot |
| `quadrature_balance` (own) | ≤ 0.5 dB | 0.10 dB | tt |
| `lo_nonoverlap`, `_supply` (own) | ≥ 0 ps | 14.7 ps | tt, 1.98 V |
| `startup_low_supply` (own) | ≤ 1000 ns | 905 ns | ff_hot, 1.62 V |
| `walk_summing_impedance`, `_supply` (own) | ≤ 40 Ω | 33.3 Ω | ff_hot, 1.62 V |

Rows marked "own" are the project's, beside the specification's locked rows. The notch uses codes
241 and 65, which the minimax search over the fitted weights chose (`make weight-fit`,
`doc/records/weight_fit.txt`). The slice-walk rows come from one sequenced run a corner, strobed
like a tester. Everything that is missed is listed in `signoff/pending`: the two return-loss rows,
which miss at ff_hot, and the notch-state row also at tt. The design notes record their attempts.
The notch with four fixed-seed mismatch samples on the extracted array (`make notch-mismatch` on
69e8bc8, with codes 6 and 150) gave 38.0 to 44.5 dB at ss_cold and 26.5 to 27.8 dB at ff_hot
(`doc/records/notch_mismatch.txt`). The crossed-corner sweep on 69e8bc8 missed no row
(`doc/records/crossed_corners.txt`). Both records predate the sequencer and the new code pair.

## The drawn slice array

The slice array of path 1 is drawn by `layout/slice_array.py` (klayout.db, with device cells from
the kit's Magic generators) and checked by `signoff/slice_array.toml`: KLayout and Magic DRC, netgen
LVS, capacitance extraction and the LNTA step on the extracted array. The 15 units sit in a 3 × 5
common-centroid grid inside a ring of dummy slices, the 1-unit segment in the centre. The LO
tracks carry 126 to 129 fF each, and the PMOS gate coupling and bias network sit beside the input
capacitor. The array covers 84,048 µm² (`signoff run` of `signoff/slice_array.toml`). Path 2 keeps
the schematic, with loads taken from path 1's extraction.

![slice array of path 1](doc/slice_array_layout.png)

## Use

The project needs the sign-off command `signoff` (installed on the design machines under
/opt/signoff), ngspice 45 with its Icarus co-simulation library, Icarus Verilog, Yosys, OpenROAD
with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, netgen and KLayout, the SKY130 PDK under
`$PDK_ROOT`, a Python with the klayout module in `$PYTHON_EXE`, GNU make and Python 3. The Makefile
installs the pinned Python packages (NumPy, pytest, cocotb, Matplotlib) into a venv under `build/`
itself, so HOME is never needed.

The main job, the notch bench at the typical corner (two receiver transients, about half an hour
of one core):

    make notch

On a fresh clone with an empty HOME (commit e74a67f) it printed a notch of 28.5 dB. It took
3,555 s there because it ran at low priority beside a CI run; alone it took 1,298 s on commit
da1a973. It ends with a non-zero status while a row that it judges is missed, as
`input_match_notch` is at tt (9.3 dB, listed in `signoff/pending`).

The tests of the model, the generators and the bench measurements:

    make test

One bench at one corner, and the whole sign-off of both configurations:

    make sim BENCH=gain CORNER=ss_cold
    make signoff

The last line of `signoff run` is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`, which CI prints.

Longer runs are make targets whose results go to `doc/records/`: `make weight-fit` (the segment
weights of both paths at the three corners, the minimax code search and `benches/notch_codes.inc`,
about six CPU hours), `make notch-mismatch` (the notch with fixed-seed mismatch at the extreme
corners) and `make crossed-corners` (each block's shortest bench at twelve crossings of process,
supply, temperature and passives). `make plots` draws the datasheet's curves into `doc/plots/`. After a change to the
layout, `make p2-loads` takes path 2's loads from a new extraction, the hold capacitors on the
segment lines in `circuits/rx_path.spice` are resized from the same extraction (each line's share
of capacitance per unit must stay equal; `tests/test_hold_caps.py` fails until they are), and `make layout-png` redraws the picture above.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a file, the levels `rx_path` and `baoweave_rx` on top, path 2's loads |
| `layout/` | the klayout.db script of the slice array and its picture |
| `benches/` | plain ngspice decks, one per sign-off bench, and the shared stimulus |
| `baoweave_bench/` | the measurements run on the decks' output (tones, noise, settling) |
| `baoweave_model/` | the Python model: gain from the block runs, noise factor, LNTA desensitisation, weight fit, notch code search, the slice-walk sequence, the datasheet's curves |
| `rtl/` | the slice-walk sequencer in SystemVerilog and its wrapper for ngspice's d_cosim |
| `flow/` | the sequencer's OpenROAD flow script, configuration and constraints |
| `tools/` | generators of path 2's schematic from path 1's extraction |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `sweeps/` | the crossed-corner configuration and its script, the weight-fit script |
| `doc/` | design review, design notes, records of the long runs |
| `tests/` | unit tests, the sequencer's cocotb bench and reset test in `tests/sequencer/`, and the planted faults in `tests/faults/` |
