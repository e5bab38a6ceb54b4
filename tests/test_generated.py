import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_path2_array_is_generated_from_path1(tmp_path):
    (tmp_path / "circuits").mkdir()
    shutil.copy(ROOT / "Makefile", tmp_path)
    shutil.copy(ROOT / "circuits" / "slice_array.spice", tmp_path / "circuits")
    subprocess.run(["make", "-s", "circuits"], cwd=tmp_path, check=True, capture_output=True)
    generated = (tmp_path / "circuits" / "slice_array_p2.spice").read_text()
    assert generated == (ROOT / "circuits" / "slice_array_p2.spice").read_text()
    assert ".subckt slice_array_p2 " in generated and "slice_unit_p2" in generated
