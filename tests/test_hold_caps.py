"""The hold capacitors in rx_path must give every segment line the same capacitance a unit.

Each line's capacitance is the drawn array's track (path 2's loads table, from path 1's
extraction), the wiring estimate of rx_path and its hold MIM. After a redraw and `make p2-loads`
this fails until the MIMs are resized.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from path2_netlist import read_loads  # noqa: E402

SEGMENTS = (1, 2, 4, 8)
# cap_mim_m3_1 at tt: 2.0 fF/um2 of plate and 0.15 fF/um of edge (ngspice .ac of the kit model)
AREA_FF, EDGE_FF = 2.0, 0.15


def mim_ff(w, l):
    return AREA_FF * w * l + EDGE_FF * 2 * (w + l)


def rx_path_caps(text):
    """Net to fF from the fixed capacitors and the MIMs to vss of rx_path."""
    caps = {}
    for line in text.splitlines():
        fixed = re.match(r"C\w+\s+(\S+)\s+vss\s+([\d.]+)f\s*$", line, re.I)
        mim = re.match(r"X\w+\s+(\S+)\s+vss\s+sky130_fd_pr__cap_mim_m3_1\s+w=([\d.]+)\s+l=([\d.]+)\s*$",
                       line, re.I)
        if fixed:
            caps[fixed[1]] = caps.get(fixed[1], 0.0) + float(fixed[2])
        elif mim:
            caps[mim[1]] = caps.get(mim[1], 0.0) + mim_ff(float(mim[2]), float(mim[3]))
    return caps


def per_unit_ff(loads, caps):
    return {(size, phase): (loads[f"s{size}_b{phase}"] + caps[f"s{size}_b{phase}"]) / size
            for size in SEGMENTS for phase in range(4)}


def test_mim_formula_matches_the_kit_at_two_sizes():
    # ngspice .ac of sky130_fd_pr__cap_mim_m3_1 at tt gave 206.05 fF and 1026.0 fF
    assert abs(mim_ff(10, 10) - 206.05) < 1.0
    assert abs(mim_ff(22.5, 22.5) - 1026.0) < 5.0


def test_every_line_holds_the_same_capacitance_a_unit():
    loads = read_loads(ROOT / "circuits" / "slice_array_p2.loads")
    caps = rx_path_caps((ROOT / "circuits" / "rx_path.spice").read_text())
    shares = per_unit_ff(loads, caps)
    reference = sum(shares[(1, phase)] for phase in range(4)) / 4
    for key, share in shares.items():
        assert abs(share / reference - 1) < 0.03, f"segment {key[0]} line b{key[1]}: {share:.1f} fF a unit"


def test_a_missing_hold_capacitor_is_caught():
    loads = read_loads(ROOT / "circuits" / "slice_array_p2.loads")
    text = (ROOT / "circuits" / "rx_path.spice").read_text()
    caps = rx_path_caps("\n".join(l for l in text.splitlines() if not l.startswith("XCB81 ")))
    shares = per_unit_ff(loads, caps)
    assert shares[(8, 1)] < 0.5 * shares[(1, 1)]


def test_parser_reads_both_kinds_and_ignores_others():
    text = "CW10 s1_b0 vss 15f\nXCB20 s2_b0 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10\nXR1 a b c\n* note\n"
    caps = rx_path_caps(text)
    assert caps == {"s1_b0": 15.0, "s2_b0": mim_ff(10, 10)}
