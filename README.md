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
bench through d_cosim. The figures come from the clean-clone CI run of commit ed9885d (`.ci/run`
with an empty HOME on 8 cores, 3,107 s and 318.0 CPU minutes). Its receiver sign-off ended
`SIGNOFF FAIL`, because KLU stopped one of the eight mismatch runs of the supply rejection (ss_cold
sample 2, at 170 ns) and that run gave no figure. The command benches now repeat such a run with
Sparse. In the clean-clone CI of 670dd39 (3,487 s, 428.0 CPU minutes) KLU stopped the same run,
its repeat gave that sample its figure, and the receiver ended `SIGNOFF OPEN` with only the
notch-state match missed, which is listed in `signoff/pending`. The drawn array passed DRC, LVS,
extraction and its step row, and all four planted faults were caught. The noise figure is an
estimate from `.noise` with the mixer frozen in one phase.

| Row | Limit | Worst | Corner |
|---|---|---|---|
| `notch_depth_typical` | ≥ 20 dB | 31.7 dB | tt |
| `notch_depth` | ≥ 20 dB | 29.2 dB (ss_cold 35.2 dB) | ff_hot |
| `conversion_gain` | ≥ 26 dB | 35.3 dB | ss_cold |
| `supply_rejection` | ≥ 40 dB | 49.6 dB | ss_cold |
| `supply_rejection_mismatch` | ≥ 40 dB | 48.5 dB in CI (ss_cold, sample 4; sample 2 gave no figure); 43.9 dB over 16 samples (ss_cold, sample 7) | ss_cold |
| `slice_walk_2` | ≤ 10 % | 1.5 % | ff_hot |
| `slice_walk_4` | ≤ 10 % | 2.8 % | ff_hot |
| `slice_walk_8` | ≤ 10 % | 5.3 % | ff_hot |
| `noise_figure` (estimate) | ≤ 9 dB | 8.16 dB | ss_cold, 85 °C |
| `power` | ≤ 40 mW | 36.4 mW | tt |
| `model_gain_agreement` | ≤ 1 dB | 0.25 dB | tt |
| `in_notch_b1db` (stretch, model) | ≥ -25 dBm | -11.4 dBm | ss_cold |
| `tia_stability` | ≤ 15 % | 8.2 % | ss_cold |
| `lnta_stability` | ≤ 15 % | 0 % | all |
| `startup` | ≤ 1000 ns | 900 ns | ff_hot |
| `sequencer_bench`, `sequencer_checks` | 0 failures, ≥ 16 checks | 0 of 53 | |
| `sequencer_reset` | 0 unknown outputs | 0 | |
| `sequencer_setup_slack`, `_hold_slack` | ≥ 0 ns | 57.4 ns (slow), 0.33 ns (fast) | 5 % derate |
| `sequencer_route_violations` | 0 | 0 | |
| `array_lnta_stability` (drawn array) | ≤ 15 % | 0 % | all |
| `input_match` (own) | ≥ 10 dB | 11.5 dB | ff_hot |
| `input_match_notch` (own) | ≥ 10 dB | 7.9 dB, missed (tt 11.5 dB) | ff_hot |
| `quadrature_phase` (own) | ≤ 5° | 0.12° | ss_cold |
| `quadrature_balance` (own) | ≤ 0.5 dB | 0.29 dB | tt |
| `lo_nonoverlap`, `_supply` (own) | ≥ 0 ps | 9.9 ps at the switches' turn-on level | ff_hot, 1.98 V |
| `lo_current` (own) | ≤ 4.5 mA | 4.41 mA | tt |
| `power_margin` (own) | ≤ 37 mW | 36.38 mW | tt |
| `lnta_current_low_supply` (own) | ≥ 90 % | 95.6 % | ss_cold, 85 °C |
| `startup_low_supply` (own) | ≤ 1000 ns | 931 ns | ff_hot, 1.62 V |
| `walk_summing_impedance`, `_supply` (own) | ≤ 40 Ω | 33.3 Ω | ff_hot, 1.62 V |

Rows marked "own" are the project's, beside the specification's locked rows. The notch uses codes
241 and 65, which the minimax search over the fitted weights chose (`make weight-fit`,
`doc/records/weight_fit.txt`); the fit predates the redrawn array. The slice-walk rows come from one
sequenced run a corner, strobed like a tester. Everything that is missed is listed in
`signoff/pending`, and the design notes record the causes and attempts. The supply rejection with
16 fixed-seed samples at ss_cold and ff_hot is in `doc/records/psrr_mismatch.txt` (`make
psrr-mismatch` on 9816865: every sample at 40 dB or more, the worst 43.9 dB at ss_cold against the
46 dB aimed at), and each supply domain's leak in the failing sample before and after the fix in
`doc/records/psrr_split.txt`. Power at every corner and both supply ends is in
`doc/records/power.txt` (`make power-table` on 0397227: 36.4 mW at tt and 1.8 V, 42.5 to 43.4 mW at
1.98 V). The crossed-corner sweep on 0397227 missed no row, with a worst noise estimate of 7.76 dB
(`doc/records/crossed_corners.txt`). The notch with mismatch (`doc/records/notch_mismatch.txt`, on
69e8bc8) predates the corrected mismatch of the TIA.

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

The main job, the notch bench at the typical corner (two receiver transients, about 17 minutes of
one core with path 1 extracted):

    make notch

It prints the start and end of each transient while it runs, and the figures at the end. On commit
0397227 (`signoff sim` of `notch` at tt) it read a notch of 31.7 dB and a notch-state return loss of
11.5 dB, so no row that it judges at tt is missed; the notch-state row misses at ff_hot only.

The tests of the model, the generators and the bench measurements:

    make test

One bench at one corner, and the whole sign-off of both configurations:

    make sim BENCH=gain CORNER=ss_cold
    make signoff

The last line of `signoff run` is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`, which CI prints. CI also puts
`tools/cpu/ngspice` ahead of ngspice on the PATH, which logs each run's CPU time, and ends with a
table of CPU minutes by bench and corner (`tools/cpu_table.py`).

Longer runs are make targets whose results go to `doc/records/`: `make weight-fit` (the segment
weights of both paths at the three corners, the minimax code search and `benches/notch_codes.inc`,
about six CPU hours), `make notch-mismatch` (the notch with fixed-seed mismatch at the extreme
corners), `make psrr-mismatch` (the supply rejection with 16 fixed-seed mismatch samples at
ss_cold and ff_hot, about six CPU hours), `make psrr-split CORNER=ss_cold SAMPLE=4` (each supply
domain's leak to the outputs at one corner and sample, seven receiver transients at once) and
`make crossed-corners` (each block's shortest bench at twelve crossings of process, supply,
temperature and passives). `make plots` draws the datasheet's curves into `doc/plots/`. After a change to the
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
