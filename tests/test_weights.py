import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from baoweave_model.codes import WEIGHTS, fitted_include, ideal_include
from baoweave_model.weights import all_weights, notch_depth_db, notch_search, parse_angle, path_weight

ROOT = Path(__file__).resolve().parents[1]


def test_constellation_is_256_points_on_a_turned_grid():
    weights = all_weights()
    assert len({(round(w.real, 9), round(w.imag, 9)) for w in weights}) == 256
    assert np.allclose(weights.real, np.round(weights.real)) and np.allclose(weights.imag, np.round(weights.imag))
    assert max(abs(weights)) == pytest.approx(15)
    assert path_weight(0) == pytest.approx(15)
    assert path_weight(0b01010101) == pytest.approx(-15j)


def test_quadrant_rotates_clockwise():
    assert path_weight(0b00000001) == pytest.approx(14 - 1j)
    assert path_weight(0b00000011) == pytest.approx(14 + 1j)
    assert path_weight(0b11000000) == pytest.approx(7 + 8j)


def test_search_reaches_the_ideal_depth():
    code1, code2, depth = notch_search(45)
    assert round(depth, 1) == 34.0
    assert abs(path_weight(code1)) >= 10.6 and abs(path_weight(code2)) >= 10.6


def test_depth_of_pair_against_in_phase_reference():
    w1, w2 = path_weight(6), path_weight(150)
    rotation = np.exp(-1j * math.pi / 4)
    expected = 20 * math.log10(abs(w1 * (1 + rotation)) / abs(w1 + w2 * rotation))
    assert notch_depth_db(w1, w2, 45) == pytest.approx(expected)
    assert notch_depth_db(w1, w2, -45) < 10


def test_search_finds_the_best_pair_in_either_order():
    ideal = all_weights()
    scaled = np.vstack([ideal, 0.5 * ideal])
    code1, code2, _ = notch_search(45, scaled, min_magnitude=5)
    swapped = np.vstack([0.5 * ideal, ideal])
    back2, back1, _ = notch_search(45, swapped, min_magnitude=5)
    assert notch_depth_db(scaled[0][code1], scaled[1][code2], 45) > 25
    assert notch_depth_db(swapped[0][back2], swapped[1][back1], 45) > 25


@pytest.mark.parametrize("angle", ["abc", "", None, "nan", "inf", 200, -180, 361])
def test_bad_angle_is_refused(angle):
    with pytest.raises(ValueError):
        parse_angle(angle)


def test_bad_angle_is_refused_by_the_search():
    with pytest.raises(ValueError, match="degrees"):
        notch_search("45deg")


def test_committed_include_is_current():
    committed = (ROOT / "benches" / "notch_codes.inc").read_text()
    assert committed == fitted_include(WEIGHTS)


def run_codes(*arguments):
    return subprocess.run([sys.executable, "-m", "baoweave_model.codes", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def test_cli_writes_a_non_default_angle(tmp_path):
    target = tmp_path / "codes.inc"
    result = run_codes("--phase", "30", "--write", str(target))
    assert result.returncode == 0, result.stderr
    code1, code2, depth = notch_search(30)
    text = target.read_text()
    assert f".param p1_code={code1} p2_code={code2}" in text
    assert "tone at 30 degrees" in text and f"ideal depth {depth:.1f} dB" in text
    assert ideal_include(30) != ideal_include(45)


def test_cli_prints_a_negative_angle():
    result = run_codes("--phase", "-60")
    assert result.returncode == 0, result.stderr
    assert "tone at -60 degrees" in result.stdout


@pytest.mark.parametrize("arguments", [
    ("--phase", "abc"), ("--phase", "200"), ("--phase", "nan"),
    ("--write", ""), ("--write", "no_such_folder/codes.inc"),
])
def test_cli_refuses_bad_input_in_one_line(arguments):
    result = run_codes(*arguments)
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("baoweave_model.codes: error:")
    assert result.stdout == ""
