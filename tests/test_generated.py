import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from path2_netlist import LoadsError, path2_netlist, read_loads  # noqa: E402

SOURCE = (ROOT / "circuits" / "slice_array.spice").read_text()
SEGMENTS = (1, 2, 4, 8)


def loads_table(tmp_path, text):
    path = tmp_path / "loads"
    path.write_text(text)
    return path


def unit_loads(out=4.0, mix=6.0, across=0.5):
    return "".join(f"s{size}.out {out}\ns{size}.mix {mix}\ns{size}.across {across}\n"
                   for size in SEGMENTS)


def test_path2_array_is_generated_from_path1(tmp_path):
    for folder in ("circuits", "tools"):
        (tmp_path / folder).mkdir()
    shutil.copy(ROOT / "Makefile", tmp_path)
    for name in ("slice_array.spice", "slice_array_p2.loads"):
        shutil.copy(ROOT / "circuits" / name, tmp_path / "circuits")
    shutil.copy(ROOT / "tools" / "path2_netlist.py", tmp_path / "tools")
    subprocess.run(["make", "-s", "circuits", f"HOST_PYTHON={sys.executable}"], cwd=tmp_path,
                   check=True, capture_output=True)
    generated = (tmp_path / "circuits" / "slice_array_p2.spice").read_text()
    assert generated == (ROOT / "circuits" / "slice_array_p2.spice").read_text()
    assert ".subckt slice_array_p2 " in generated and "slice_unit_p2" in generated


def test_each_unit_gets_its_segment_loads(tmp_path):
    text = "in 60\nrf 200\nin~rf 40\n" + unit_loads().replace("s4.out 4.0", "s4.out 9.5")
    netlist = path2_netlist(SOURCE, read_loads(loads_table(tmp_path, text)), "loads")
    unit7 = next(line for line in netlist.splitlines() if line.startswith("XU7 "))
    unit8 = next(line for line in netlist.splitlines() if line.startswith("XU8 "))
    assert unit7.endswith("cout=9.5 cmix=6 cacross=0.5")
    assert unit8.endswith("cout=4 cmix=6 cacross=0.5")
    assert "CW_rf rf vss 200f" in netlist and "CW_in in vss 60f" in netlist
    assert "CX_in_rf in rf 40f" in netlist
    assert re.search(r"^CWOUT out vss \{cout\*1e-15\}$", netlist, re.MULTILINE)
    assert re.search(r"^CWACROSS out mix \{cacross\*1e-15\}$", netlist, re.MULTILINE)


def test_every_device_of_path1_is_kept(tmp_path):
    netlist = path2_netlist(SOURCE, read_loads(loads_table(tmp_path, unit_loads())), "loads")
    devices = [line.split()[0] for line in SOURCE.splitlines() if line.startswith("X")]
    kept = [line.split()[0] for line in netlist.splitlines() if line.startswith("X")]
    assert kept == devices
    assert "slice_unit " not in netlist and ".subckt slice_array " not in netlist


def test_a_segment_without_loads_fails(tmp_path):
    text = unit_loads().replace("s8.mix 6.0\n", "")
    with pytest.raises(LoadsError, match="s8.mix"):
        path2_netlist(SOURCE, read_loads(loads_table(tmp_path, text)), "loads")


@pytest.mark.parametrize("text", ["in sixty\n", "in 60 fF\n", "in -3\n", "# nothing\n"])
def test_garbled_loads_fail(tmp_path, text):
    with pytest.raises(LoadsError):
        read_loads(loads_table(tmp_path, text))


def test_missing_loads_file_fails(tmp_path):
    with pytest.raises(LoadsError, match="cannot read"):
        read_loads(tmp_path / "absent")


def test_layout_picture_is_current():
    from png_source import read_stamp, source_digest
    assert read_stamp(ROOT / "doc" / "slice_array_layout.png") == source_digest(
        ROOT / "layout" / "slice_array.py"), "run make layout-png"


def test_picture_stamp_round_trip_and_garbled_files(tmp_path):
    from png_source import StampError, read_stamp, stamp
    picture = tmp_path / "p.png"
    picture.write_bytes((ROOT / "doc" / "slice_array_layout.png").read_bytes())
    stamp(picture, "a.py sha256 1")
    stamp(picture, "b.py sha256 2")
    assert read_stamp(picture) == "b.py sha256 2"
    data = picture.read_bytes()
    for bad in (data[:-20], b"GIF89a" + data[6:], data[:40] + bytes([data[40] ^ 1]) + data[41:]):
        picture.write_bytes(bad)
        with pytest.raises(StampError):
            read_stamp(picture)
