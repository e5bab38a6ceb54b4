import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT_RESISTOR_WIDTHS = {0.35, 0.69, 1.41, 2.85, 5.73}
MIM_UNIT_UM = 30
PARAMETER = re.compile(r"(\w+)=(\S+)")


def devices(path):
    """Instances of kit devices as (name, nets, model, parameters), continuation lines joined."""
    lines = []
    for line in Path(path).read_text().splitlines():
        line = line.split("$", 1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    found = []
    for line in lines:
        fields = line.split()
        model = next((field for field in fields if field.startswith("sky130_fd_pr__")), None)
        if not model or not fields[0].upper().startswith("X"):
            continue
        nets = fields[1:fields.index(model)]
        found.append((fields[0].lower(), nets, model, dict(PARAMETER.findall(line))))
    return found


def subcircuit(path, name):
    text = Path(path).read_text()
    start = text.index(f".subckt {name} ")
    return text[start:text.index(f".ends {name}", start)]


@pytest.mark.parametrize("cell", ["slice_array", "bias_gen"])
def test_devices_are_drawable(cell):
    found = devices(ROOT / "circuits" / f"{cell}.spice")
    assert found
    for name, _, model, parameters in found:
        if "fet" in model:
            assert {"ad", "as", "pd", "ps"} <= parameters.keys(), name
        if "res_high_po" in model:
            assert float(parameters["w"]) in KIT_RESISTOR_WIDTHS, name
        if "cap_mim" in model:
            assert max(float(parameters["w"]), float(parameters["l"])) <= MIM_UNIT_UM, name


def test_unit_pmos_gate_is_on_the_bias_net_and_the_array_has_no_header():
    found = {name: (nets, model) for name, nets, model, _ in
             devices(ROOT / "circuits" / "slice_array.spice")}
    nets, model = found["xmp"]
    assert model == "sky130_fd_pr__pfet_01v8_lvt"
    assert nets[1] == "pg" and nets[2] == "vdd"
    assert "xh" not in found
    assert "vddv" not in subcircuit(ROOT / "circuits" / "slice_array.spice", "slice_array")


def test_replica_matches_the_unit_pmos():
    unit = {name: (model, parameters) for name, _, model, parameters in
            devices(ROOT / "circuits" / "slice_array.spice")}["xmp"]
    replica = {name: (model, parameters) for name, _, model, parameters in
               devices(ROOT / "circuits" / "bias_gen.spice")}["xmpl"]
    assert replica[0] == unit[0]
    assert replica[1]["l"] == unit[1]["l"]


def test_lnta_bench_compares_both_supplies_from_transients():
    deck = (ROOT / "benches" / "lnta.sp").read_text()
    assert "alter vdda dc = 1.8" in deck and "alter vdda dc = 1.62" in deck
    assert "current_low_supply_pct" in deck
    assert re.search(r"meas tran idd_1v62_a avg i\(vdda\)", deck)


def test_device_reader_rejects_a_file_without_devices(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing\n.subckt empty a b\nR1 a b 1k\n.ends empty\n")
    assert devices(path) == []
