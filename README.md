# Baoweave

Baoweave is a two-antenna receive front end for the 915 MHz ISM band, built from SKY130 1.8 V
devices. It places a spatial notch on a blocker before any voltage gain: each antenna drives a
segmented inverter LNTA, every segment has its own 4-phase passive mixer, and a static quadrant
router sends each segment's current to the I+, Q+, I- or Q- summing node of one shared inverter TIA.
The two paths' currents cancel at the TIA virtual ground, so the blocker never swings a
high-impedance node. The notch is untrimmed: one code pair, found by the model's exhaustive search,
serves every corner. The vector modulator follows the segmented constant-Gm design of "A 1 to 4 GHz
reconfigurable 4x4 multi-beam MIMO receiver with segmented constant-Gm vector modulators and current
summing at the TIA input" (Section III), scaled down to two elements at 915 MHz.

```
 rf1 ──Cin──► slice_array     ──segments 1,2,4,8──► rx_path (4 quadrant routers) ──┐
 rf2 ──Cin──► slice_array_p2  ──segments 1,2,4,8──► rx_path (4 quadrant routers) ──┤
                  ▲ vddv header ◄── bias_gen ──► TIA headers, park_bias           │
 clk_i, clk_q ──► lo_gen ──lo0..lo3 (25 %)──► both arrays          ip qp in qn ◄──┘
 rsel, csel, walk ──────────────────────────────────────► tia (I), tia (Q) ──► out_ip out_in out_qp out_qn
```

## Results

The table comes from the whole sign-off run `signoff run signoff/baoweave.toml` on commit
c195bef, at the corners tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, -20 °C) and ff_hot (ff, 1.98 V,
85 °C). Every figure is a schematic simulation with estimated wire loads, because nothing is drawn
yet. The two rows marked † were added after that run, and their figures come from `signoff sim` at
each corner on commit 4ff6dc4. The noise figure is an estimate from .noise with the mixer frozen in
one phase, as the noise bench states. Its verdict was SIGNOFF FAIL only because the two pending-list
entries below were not yet right (a stretch row listed as pending, and `input_match_notch` not
listed).

| Row | Limit | Worst | Corner | Status | Source |
|---|---|---|---|---|---|
| `notch_depth_typical` | ≥ 20 dB | 26.0 dB | tt | met | schematic |
| `notch_depth` | ≥ 20 dB | 24.8 dB | ff_hot | met | schematic |
| `conversion_gain` | ≥ 26 dB | 36.9 dB | ss_cold | met | schematic |
| `supply_rejection` | ≥ 40 dB | 57.9 dB | tt | met | schematic |
| `supply_rejection_mismatch` | ≥ 40 dB | 49.1 dB | ss_cold, sample 1 | met | schematic |
| `slice_walk_2` | ≤ 10 % | 1.2 % | ss_cold | met | schematic |
| `slice_walk_4` | ≤ 10 % | 1.9 % | ff_hot | met | schematic |
| `slice_walk_8` | ≤ 10 % | 6.5 % | ff_hot | met | schematic |
| `noise_figure` (estimate) | ≤ 9 dB | 7.7 dB | ss_cold, 85 °C | met | schematic |
| `power` | ≤ 40 mW | 30.5 mW | tt | met | schematic |
| `tia_stability` | ≤ 15 % | 8.2 % | ss_cold | met | schematic |
| `lnta_stability` | ≤ 15 % | 0 % | all | met | schematic |
| `startup` | ≤ 1000 ns | 700 ns | ff_hot | met | schematic |
| `model_gain_agreement` | ≤ 1 dB | | | not built | |
| `in_notch_b1db` (stretch) | ≥ -25 dBm | | | not built | |
| `sequencer_*` (six rows) | | | | not built | |
| `quadrature_phase` (own) | ≤ 5° | 0.5° | tt | met | schematic |
| `quadrature_balance` (own) | ≤ 0.5 dB | 0.09 dB | ff_hot | met | schematic |
| `input_match` (own) | ≥ 10 dB | 10.9 dB | ff_hot | met | schematic |
| `input_match_notch` (own) | ≥ 10 dB | 6.8 dB | ff_hot | missed, pending | schematic |
| `lo_nonoverlap` (own) † | ≥ 0 ps | 11.0 ps | tt | met | schematic |
| `walk_summing_impedance` (own) † | ≤ 40 Ω | 29.9 Ω | ff_hot | met | schematic |

The notch was also run with 4 fixed-seed mismatch samples at each extreme corner (`make
notch-mismatch`, schematic, commit 4ff6dc4, recorded in `doc/records/notch_mismatch.txt`). The
worst sample gave 25.7 dB at ss_cold and 23.4 dB at ff_hot. This run is too long for CI.

Rows marked "own" are the project's, beside the specification's locked rows. Everything that is
missed or not built yet is listed in `signoff/pending`.

## Use

The project needs the sign-off command `signoff` (installed on the design machines under
/opt/signoff), ngspice 45, the SKY130 PDK under `$PDK_ROOT`, GNU make, and Python 3 with NumPy and
pytest. `.ci/run` installs the Python packages and runs everything below.

The main job, the notch bench at the typical corner:

    make notch

The tests of the model and of the bench measurements:

    make test

One bench at one corner, and the whole sign-off (about half an hour on 8 cores):

    make sim BENCH=gain CORNER=ss_cold
    make signoff

The last line of `signoff run` is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`, which CI prints.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a file, the levels `rx_path` and `baoweave_rx` on top |
| `benches/` | plain ngspice decks, one per sign-off bench, and the shared stimulus |
| `baoweave_bench/` | the measurements run on the decks' output (tones, noise, settling) |
| `baoweave_model/` | the Python model: constellation and notch code search |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and design notes |
| `tests/` | unit tests of the model and the measurements |
