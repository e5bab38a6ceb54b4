# Baoweave

Baoweave is a two-antenna receive front end for the 915 MHz ISM band, built from SKY130 1.8 V
devices. It places a spatial notch on a blocker before any voltage gain: each antenna drives a
segmented inverter LNTA, every segment has its own 4-phase passive mixer, and a static quadrant
router sends each segment's current to the I+, Q+, I- or Q- summing node of one shared inverter TIA.
The two paths' currents cancel at the TIA virtual ground, so the blocker never swings a
high-impedance node. The notch is untrimmed: one code pair, found by the model's exhaustive search,
serves every corner.

```
 rf1 ──Cin──► slice_array     ──segments 1,2,4,8──► rx_path (4 quadrant routers) ──┐
 rf2 ──Cin──► slice_array_p2  ──segments 1,2,4,8──► rx_path (4 quadrant routers) ──┤
                  ▲ vddv header ◄── bias_gen ──► TIA headers, park_bias           │
 clk_i, clk_q ──► lo_gen ──lo0..lo3 (25 %)──► both arrays          ip qp in qn ◄──┘
 rsel, csel, walk ──────────────────────────────────────► tia (I), tia (Q) ──► out_ip out_in out_qp out_qn
```

## Results

RESULTS_TABLE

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
