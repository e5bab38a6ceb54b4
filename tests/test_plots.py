import math

import numpy as np
import pytest

from baoweave_model.codes import include_text
from baoweave_model.fit import ideal_fit
from baoweave_model.fitted import search_fits
from baoweave_model.plots import (PlotError, beam_levels, bench_log, draw_beam, gain_figures,
                                  lnta_folder, notch_curve, printed_figures, read_codes,
                                  read_values, row_values)
from baoweave_model.weights import notch_search

VALUES = """row,where,value,unit,netlist
notch_depth,tt,28.6086,dB,schematic
conversion_gain,tt,43.4339,dB,schematic
conversion_gain,ss_cold,37.3316,dB,schematic
conversion_gain,ff_hot,42.9025,dB,schematic
noise_figure,tt temp=-20,7.41502,dB,schematic
"""


def write(folder, name, text):
    path = folder / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# notch code include

@pytest.mark.parametrize("pair", [(6, 150), (150, 6)])
def test_codes_known_answer(tmp_path, pair):
    path = write(tmp_path, "codes.inc", include_text(*pair, ["tone at 45 degrees"]))
    assert read_codes(path) == pair


@pytest.mark.parametrize("text", [
    ".param p1_code=6\n",
    "* .param p1_code=6 p2_code=150\n",
    ".param p1_code=6 p2_code=x\n",
    ".param p1_code=6 p2_code=256\n",
    ".param p1_code=6 p2_code=150\n.param p2_code=151\n",
    "",
])
def test_codes_garbled(tmp_path, text):
    with pytest.raises(PlotError):
        read_codes(write(tmp_path, "codes.inc", text))


def test_codes_missing_file(tmp_path):
    with pytest.raises(PlotError):
        read_codes(tmp_path / "absent.inc")


# values.csv

def test_values_known_answer(tmp_path):
    path = write(tmp_path, "values.csv", VALUES)
    gains = row_values(read_values(path), "conversion_gain", ["tt", "ss_cold", "ff_hot"], "dB",
                       path)
    assert gains == {"tt": 43.4339, "ss_cold": 37.3316, "ff_hot": 42.9025}


def test_values_missing_corner(tmp_path):
    path = write(tmp_path, "values.csv", VALUES.replace("conversion_gain,ss_cold", "other,ss_cold"))
    with pytest.raises(PlotError, match="no conversion_gain at ss_cold"):
        row_values(read_values(path), "conversion_gain", ["tt", "ss_cold"], "dB", path)


def test_values_wrong_unit(tmp_path):
    path = write(tmp_path, "values.csv", VALUES.replace("43.4339,dB", "43.4339,V"))
    with pytest.raises(PlotError):
        row_values(read_values(path), "conversion_gain", ["tt"], "dB", path)


@pytest.mark.parametrize("text", [
    VALUES.replace("43.4339", "forty"),
    VALUES.replace("43.4339", "nan"),
    VALUES.replace("43.4339,dB,schematic", "43.4339,dB"),
    VALUES.replace("row,where,value,unit,netlist", "row,value"),
    VALUES + "conversion_gain,tt,40.0,dB,schematic\n",
    "",
])
def test_values_garbled(tmp_path, text):
    with pytest.raises(PlotError):
        read_values(write(tmp_path, "values.csv", text))


def test_values_missing_file(tmp_path):
    with pytest.raises(PlotError):
        read_values(tmp_path / "values.csv")


# printed figures and run folders

def test_printed_known_answer(tmp_path):
    path = write(tmp_path, "command.log", "gm_ms = 50.1\ngain_model_db = 42.5\n"
                                          "gain_transistor_db = 43.25\n")
    assert printed_figures(path, ["gain_transistor_db", "gain_model_db"]) == {
        "gain_transistor_db": 43.25, "gain_model_db": 42.5}


@pytest.mark.parametrize("text", ["gain_model_db = 42.5\n", "gain_model_db = 42.5\n"
                                  "gain_transistor_db = ?\n", "gain_model_db = inf\n"
                                  "gain_transistor_db = 1\n"])
def test_printed_garbled(tmp_path, text):
    with pytest.raises(PlotError):
        printed_figures(write(tmp_path, "command.log", text),
                        ["gain_model_db", "gain_transistor_db"])


def model_run(folder, corners):
    write(folder, "spec/values.csv", VALUES)
    for number, corner in enumerate(corners):
        write(folder, f"spec/model/{corner}/command.log",
              f"gain_model_db = {40 + number}\ngain_transistor_db = {41 + number}\n")


def test_gain_figures_known_answer(tmp_path):
    model_run(tmp_path, ["tt", "ss_cold", "ff_hot"])
    series = gain_figures(tmp_path)
    assert series["model"] == {"tt": 40, "ss_cold": 41, "ff_hot": 42}
    assert series["transistor, model bench"] == {"tt": 41, "ss_cold": 42, "ff_hot": 43}
    assert series["transistor, gain bench"]["ss_cold"] == 37.3316


def test_gain_figures_without_model_run(tmp_path):
    model_run(tmp_path, ["tt", "ss_cold"])
    with pytest.raises(PlotError, match="ff_hot"):
        gain_figures(tmp_path)


def test_bench_log_absent(tmp_path):
    with pytest.raises(PlotError):
        bench_log(tmp_path, "model", "tt")


def test_lnta_folder(tmp_path):
    write(tmp_path, "spec/model_lnta/tt/lnta_0.dat", "time v(rf)\n")
    assert lnta_folder(tmp_path) == tmp_path / "spec/model_lnta/tt"
    write(tmp_path, "old/lnta_0.dat", "time v(rf)\n")
    with pytest.raises(PlotError):
        lnta_folder(tmp_path)
    with pytest.raises(PlotError):
        lnta_folder(tmp_path / "empty")


# model curves

def test_beam_known_answer():
    code1, code2, depth = notch_search(45.0)
    pair, in_phase = beam_levels(ideal_fit(), code1, code2, [0.0, 45.0, 180.0])
    assert in_phase[0] == pytest.approx(0.0, abs=1e-9)
    # at 45 degrees the pair sits the notch depth below the in-phase output there
    expected = -depth + 20 * math.log10(math.cos(math.radians(22.5)))
    assert pair[1] == pytest.approx(expected, abs=0.01)
    assert in_phase[2] < -50


def test_beam_swapped_paths_move_the_null():
    fit = ideal_fit()
    code1, code2, _ = notch_search(45.0)
    phases = np.arange(-180, 181, 5)
    pair, _ = beam_levels(fit, code1, code2, phases)
    assert phases[np.argmin(pair)] == 45
    swapped, _ = beam_levels(fit, code2, code1, phases)
    assert phases[np.argmin(swapped)] == -45


@pytest.mark.parametrize("angle", [-185.0, 180.5, math.nan])
def test_angle_out_of_range(angle):
    with pytest.raises(PlotError):
        beam_levels(ideal_fit(), 6, 150, [0.0, angle])
    with pytest.raises(PlotError):
        notch_curve({"tt": ideal_fit()}, [45, angle])


def test_notch_curve_matches_search():
    fits = {"tt": ideal_fit()}
    curve = notch_curve(fits, [-180, 45])
    assert [angle for angle, *_ in curve] == [45]
    angle, code1, code2, worst = curve[0]
    assert (code1, code2, worst) == search_fits(fits, 45)


def test_notch_curve_without_answer():
    with pytest.raises(PlotError):
        notch_curve({"tt": ideal_fit()}, [-180])


# drawing

def test_png_size(tmp_path):
    record = {"source": "ideal weights", "fits": {"tt": ideal_fit()}}
    path = draw_beam(record, (6, 150), tmp_path / "beam.png")
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert int.from_bytes(header[16:20], "big") == 640
    assert int.from_bytes(header[20:24], "big") == 420
