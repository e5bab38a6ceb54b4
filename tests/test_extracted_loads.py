import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from extracted_loads import ARRAY_NETS, ExtractionError, loads, path2_table, spice_value  # noqa: E402

SEGMENTS = {1: ["a"], 2: ["b", "c"], 4: ["d", "e", "f", "g"], 8: list("hijklmno")}


def unit(name, size):
    """One extracted unit: its switches to segment size's outputs and its coupling MIM."""
    lines = [f"X{name}c {name}_out {name}_mix sky130_fd_pr__cap_mim_m3_1 l=22 w=22"]
    for index in range(4):
        lines.append(f"X{name}s{index} {name}_mix lo{index} s{size}_b{index} vss "
                     f"sky130_fd_pr__nfet_01v8_lvt ad=1 w=5 l=0.15")
    return lines


def netlist(extra=()):
    lines = ["* extracted", ".subckt slice_array rf lo0 vss",
             "X0 vss vss sky130_fd_pr__cap_mim_m3_1 l=22 w=22",
             "XIN in rf sky130_fd_pr__cap_mim_m3_1 l=30 w=30",
             "XPG in pg sky130_fd_pr__cap_mim_m3_1 l=30 w=30"]
    for size, names in SEGMENTS.items():
        for name in names:
            lines += unit(name, size)
            lines.append(f"C{name}1 {name}_out vss {1.0 if size != 8 else 3.0}f")
            lines.append(f"C{name}2 {name}_mix {name}_out 0.5f")
    lines += [f"CA{index} {net} 0 1f" for index, net in enumerate(ARRAY_NETS)]
    lines += ["CB in rf 40f", "CE pg in 25f", "CC in lo0 3f", "CD rf VSS 0.2p", *extra, ".ends"]
    return "\n".join(lines) + "\n"


def test_values_and_suffixes():
    assert spice_value("3f") == pytest.approx(3e-15)
    assert spice_value("0.2p") == pytest.approx(2e-13)
    assert spice_value("1.5e-15") == pytest.approx(1.5e-15)
    assert spice_value("2meg") == pytest.approx(2e6)
    for bad in ("x3", "3q", "", "1..2"):
        with pytest.raises(ExtractionError):
            spice_value(bad)


def test_ground_coupling_and_plate_capacitance():
    ground, across, units = loads(netlist())
    assert ground["lo0"] == pytest.approx(4.0)
    assert ground["in"] == pytest.approx(4.0)
    assert ground["rf"] == pytest.approx(201.0)
    assert across[frozenset(("in", "rf"))] == pytest.approx(40.0)
    assert across[frozenset(("a_out", "a_mix"))] == pytest.approx(0.5)
    assert "vss" not in ground and "0" not in ground
    assert sorted(size for size, _, _ in units) == [1, 2, 2, 4, 4, 4, 4] + [8] * 8
    assert (1, "a_out", "a_mix") in units


def test_table_gives_segment_means():
    rows = dict(path2_table(netlist(["Cx h_out vss 8f"])))
    assert rows["s1.out"] == pytest.approx(1.0)
    assert rows["s8.out"] == pytest.approx(4.0)
    assert rows["s2.across"] == pytest.approx(0.5)
    assert rows["in~rf"] == pytest.approx(40.0)
    assert rows["in~pg"] == pytest.approx(25.0)
    assert rows["s4_b3"] == pytest.approx(1.0)


def test_missing_net_fails():
    text = netlist().replace("CA8 lo3 0 1f\n", "")
    with pytest.raises(ExtractionError, match="lo3"):
        path2_table(text)


def test_unit_on_the_wrong_segment_fails():
    text = netlist().replace("Xhs0 h_mix lo0 s8_b0", "Xhs0 h_mix lo0 s4_b0")
    text = text.replace("Xhs1 h_mix lo1 s8_b1", "Xhs1 h_mix lo1 s4_b1")
    with pytest.raises(ExtractionError, match="segment"):
        path2_table(text)


@pytest.mark.parametrize("text", ["X0 a b c d model\n", "C0 in vss\n", "C0 in vss lots\n"])
def test_garbled_or_empty_netlist_fails(text):
    with pytest.raises(ExtractionError):
        loads(text)
