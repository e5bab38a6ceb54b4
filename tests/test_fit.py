import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from baoweave_model.fit import (CODE_SETS, SWAP_SET, FitError, code_set_code, code_set_move,
                                fit_corner, ideal_fit)
from baoweave_model.fitted import load_fits, pair_depths, save_fits, search_fits
from baoweave_model.weights import SEGMENTS, depth_table, minimax_search, quadrants

ROOT = Path(__file__).resolve().parents[1]


def true_segments(seed, gain=1.0):
    """Segment s in quadrant q: s exp(-jq pi/2) with a few percent of error, times gain."""
    generator = np.random.default_rng(seed)
    segments = np.empty((len(SEGMENTS), 4), dtype=complex)
    for index, size in enumerate(SEGMENTS):
        for quadrant in range(4):
            error = 1 + 0.05 * (generator.normal() + 1j * generator.normal())
            segments[index, quadrant] = gain * size * np.exp(-0.5j * math.pi * quadrant) * error
    return segments


def weight(segments, code):
    return sum(segments[index, quadrant] for index, quadrant in enumerate(quadrants(code)))


def synthetic_runs(path1, path2, high1=0.8 - 0.3j, high2=0.7 - 0.4j, q_turn=1.02j):
    """Phasors of the 14 sets; high1 and high2 are each path's response at 20 MHz against 10 MHz."""
    runs = {}
    for code_set in range(CODE_SETS):
        code = code_set_code(code_set)
        if code_set == SWAP_SET:
            low, high = weight(path2, code), high1 * weight(path1, code)
        else:
            low, high = weight(path1, code), high2 * weight(path2, code)
        runs[code_set] = {"i_10": low, "i_20": high, "q_10": q_turn * low, "q_20": q_turn * high}
    return runs


def test_code_sets_move_each_segment_to_each_other_quadrant():
    moves = [code_set_move(code_set) for code_set in range(CODE_SETS)]
    assert moves[0] is None and moves[SWAP_SET] is None
    assert sorted(move for move in moves if move) == [(s, q) for s in range(4) for q in (1, 2, 3)]
    assert code_set_code(4) == 1 << 2 and code_set_code(12) == 3 << 6
    with pytest.raises(FitError):
        code_set_move(CODE_SETS)


def test_fit_recovers_every_code_of_both_paths():
    path1, path2 = true_segments(1), true_segments(2, gain=1.1)
    fit = fit_corner(synthetic_runs(path1, path2))
    unit = weight(path1, 0) / 15
    for code in (0, 6, 150, 255, 0b11100100):
        assert fit.weights[("i", 1)][code] == pytest.approx(weight(path1, code) / unit, abs=1e-9)
        assert fit.weights[("i", 2)][code] == pytest.approx(weight(path2, code) / unit, abs=1e-9)
        assert fit.weights[("q", 2)][code] == pytest.approx(1.02j * weight(path2, code) / unit,
                                                            abs=1e-9)
    assert fit.ratio_check["i"] == pytest.approx(abs((0.8 - 0.3j) / (0.7 - 0.4j) - 1))


def test_fit_sees_a_doubled_path_and_a_swapped_quadrant():
    path1, path2 = true_segments(3), true_segments(4)
    reference = fit_corner(synthetic_runs(path1, path2))
    doubled = fit_corner(synthetic_runs(path1, 2 * path2))
    assert doubled.weights[("i", 2)][150] == pytest.approx(2 * reference.weights[("i", 2)][150])

    swapped = path2.copy()
    swapped[3, [1, 3]] = swapped[3, [3, 1]]
    moved = fit_corner(synthetic_runs(path1, swapped))
    code = 1 << 6
    assert abs(moved.weights[("i", 2)][code] - reference.weights[("i", 2)][code]) > 10


def test_segment_errors_read_zero_on_ideal_weights_and_see_one_error():
    fit = ideal_fit()
    errors = fit.segment_errors("i", 1)
    assert max(abs(value) for value in errors.values()) < 1e-12

    path = np.array([[size * np.exp(-0.5j * math.pi * q) for q in range(4)] for size in SEGMENTS])
    path[2, 1] *= 1.1
    errors = fit_corner(synthetic_runs(path, path, high1=1, high2=1, q_turn=1j)).segment_errors("i", 1)
    assert errors[(4, 1)] == pytest.approx(0.1)
    assert abs(errors[(8, 1)]) < 1e-12 and abs(errors[(4, 2)]) < 1e-12


def test_a_missing_set_fails():
    runs = synthetic_runs(true_segments(1), true_segments(2))
    del runs[SWAP_SET]
    with pytest.raises(FitError, match="missing"):
        fit_corner(runs)


def shifted(fit, delta):
    """A copy of fit with every path-2 weight turned by delta degrees."""
    turn = np.exp(1j * math.radians(delta))
    weights = {key: value * (turn if key[1] == 2 else 1) for key, value in fit.weights.items()}
    moves = {key: value * (turn if key[1] == 2 else 1) for key, value in fit.moves.items()}
    return type(fit)(weights, moves, dict(fit.ratio_check))


def test_minimax_keeps_the_worst_corner_deepest_in_either_order():
    ideal, turned = ideal_fit(), shifted(ideal_fit(), 8.0)
    forward = search_fits({"a": ideal, "b": turned})
    backward = search_fits({"b": turned, "a": ideal})
    assert forward[:2] == backward[:2]
    code1, code2, worst = forward
    assert worst["a"] == pytest.approx(backward[2]["a"]) and worst["b"] != pytest.approx(worst["a"])

    # the ideal pair loses at the turned corner, and the chosen pair beats it there
    ideal_pair_depth = min(pair_depths(turned, 6, 150).values())
    assert min(worst.values()) > ideal_pair_depth
    assert (code1, code2) != (6, 150)


def test_minimax_search_picks_by_the_worst_table():
    w = ideal_fit().weights[("i", 1)]
    good, bad = (w, w), (w, 0.9 * w)
    one = minimax_search([good, bad], 45)
    other = minimax_search([bad, good], 45)
    assert one[:2] == other[:2] and one[2] == other[2][::-1]
    assert min(one[2]) == pytest.approx(depth_table(w, 0.9 * w, 45)[one[0], one[1]])


def test_minimax_refuses_no_tables_and_a_bad_angle():
    with pytest.raises(ValueError):
        minimax_search([], 45)
    w = ideal_fit().weights[("i", 1)]
    with pytest.raises(ValueError, match="degrees"):
        minimax_search([(w, w)], 200)


def test_fits_survive_the_file(tmp_path):
    fit = fit_corner(synthetic_runs(true_segments(5), true_segments(6)))
    target = tmp_path / "fit.json"
    save_fits(target, {"tt": fit}, "a synthetic run")
    loaded = load_fits(target)
    assert loaded["source"] == "a synthetic run"
    for key, values in fit.weights.items():
        assert np.allclose(loaded["fits"]["tt"].weights[key], values)


@pytest.mark.parametrize("text, message", [
    ("{", "not JSON"),
    ('{"corners": {}}', "no corner"),
    ('{"corners": {"tt": {"i1": {"base": [1, 0]}}}}', "missing"),
    ('{"corners": {"tt": {"i1": {"base": [1, 0], "moves": [[1, 2]]}}}}', "4 by 4"),
])
def test_garbled_weights_fail(tmp_path, text, message):
    target = tmp_path / "fit.json"
    target.write_text(text)
    with pytest.raises(FitError, match=message):
        load_fits(target)


def test_missing_weights_fail(tmp_path):
    with pytest.raises(FitError, match="cannot read"):
        load_fits(tmp_path / "none.json")


def test_codes_cli_writes_the_fitted_pair(tmp_path):
    weights = tmp_path / "fit.json"
    save_fits(weights, {"tt": ideal_fit(), "ff_hot": shifted(ideal_fit(), 8.0)}, "a synthetic run")
    target = tmp_path / "codes.inc"
    result = subprocess.run([sys.executable, "-m", "baoweave_model.codes", "--weights", str(weights),
                             "--write", str(target)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    code1, code2, _ = search_fits(load_fits(weights)["fits"])
    text = target.read_text()
    assert f".param p1_code={code1} p2_code={code2}" in text
    assert "weights of a synthetic run" in text and "ff_hot" in text


def test_codes_cli_refuses_garbled_weights(tmp_path):
    weights = tmp_path / "fit.json"
    weights.write_text(json.dumps({"corners": {"tt": {}}}))
    result = subprocess.run([sys.executable, "-m", "baoweave_model.codes", "--weights", str(weights)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2 and "missing" in result.stderr


def test_fit_phasors_split_the_two_intermediate_frequencies():
    from baoweave_bench.tone import MeasureError
    from baoweave_bench.weight_fit import fit_phasors
    time = np.linspace(0, 180e-9, 36001)
    low, high = 0.07 * np.exp(0.4j), 0.05 * np.exp(-1.1j)
    i_out = (low * np.exp(2j * math.pi * 10e6 * time) + high * np.exp(2j * math.pi * 20e6 * time)).real
    q_out = (1j * low * np.exp(2j * math.pi * 10e6 * time)).real
    table = {"time": time, "v(out_ip)": i_out / 2, "v(out_in)": -i_out / 2,
             "v(out_qp)": q_out, "v(out_qn)": 0 * time}
    phasors = fit_phasors(table)
    assert phasors["i_10"] == pytest.approx(low, rel=1e-3)
    assert phasors["i_20"] == pytest.approx(high, rel=1e-3)
    assert phasors["q_10"] == pytest.approx(1j * low, rel=1e-3)
    assert abs(phasors["q_20"]) < 1e-6
    del table["v(out_qn)"]
    with pytest.raises(MeasureError, match="out_qn"):
        fit_phasors(table)
