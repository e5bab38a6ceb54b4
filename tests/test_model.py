import math
from pathlib import Path

import numpy as np
import pytest

from baoweave_bench.tone import MeasureError
from baoweave_bench.command import command_deck
from baoweave_bench.command import echoed
from baoweave_model.bench import lo_duty, receiver_gain
from baoweave_model.gain import conversion_gain, summing_share
from baoweave_model.lnta import (F_BLOCKER, F_PROBE, available_dbm, b1db_dbm, desensitisation,
                                 lnta_figures, norton)
from baoweave_model.mixer import ideal_conversion, path_norton
from baoweave_model.tia import tia_figures

ROOT = Path(__file__).resolve().parents[1]


def wave(time, amplitude, frequency, phase=0.0):
    return amplitude * np.cos(2 * math.pi * frequency * time + phase)


def test_norton_from_a_short_and_a_load():
    current, resistance = norton(2e-3, 2e-3 * 300 / (300 + 200), 200)
    assert current == 2e-3 and resistance == pytest.approx(300)
    with pytest.raises(MeasureError):
        norton(1e-3, 1e-3, 200)


def test_available_power_of_a_source():
    assert available_dbm(math.sqrt(8 * 50 * 1e-3)) == pytest.approx(0.0)
    assert available_dbm(2e-3) == pytest.approx(-50.0, abs=0.05)


def lnta_table(blocker, probe_gain, gm=0.05, rout=400.0, load=0.0):
    """LNTA run with the probe riding on a blocker; the pin is 1/2 of the probe EMF."""
    time = np.linspace(0, 60e-9, 30001)
    source = wave(time, blocker, F_BLOCKER)
    pin = 0.5 * wave(time, 2e-3, F_PROBE, 0.3)
    share = rout / (rout + load)
    return {"time": time, "v(src)": source, "v(probe)": source + wave(time, 2e-3, F_PROBE, 0.3),
            "v(rf)": pin, "i(vout)": probe_gain * gm * share * pin}


def test_lnta_figures_give_gm_and_rout():
    figures = lnta_figures(lnta_table(0, 1), lnta_table(0, 1, load=100), 100)
    assert figures["gm_ms"] == pytest.approx(50, rel=1e-3)
    assert figures["rout_ohm"] == pytest.approx(400, rel=1e-3)
    doubled = lnta_figures(lnta_table(0, 1, gm=0.1), lnta_table(0, 1, gm=0.1, load=100), 100)
    assert doubled["gm_ms"] == pytest.approx(100, rel=1e-3)


def test_b1db_interpolates_the_first_crossing():
    curve = [(-30, 0.0), (-20, -0.5), (-10, -1.5), (0, -4.0)]
    assert b1db_dbm(curve) == pytest.approx(-15.0)
    with pytest.raises(MeasureError, match="never"):
        b1db_dbm(curve[:2])
    with pytest.raises(MeasureError, match="already"):
        b1db_dbm([(-30, -2.0), (-20, -3.0)])


def test_desensitisation_reads_the_probe_against_the_blocker_free_step():
    steps = [lnta_table(0, 1), lnta_table(0.02, 0.99), lnta_table(0.2, 0.5)]
    curve = desensitisation(steps)
    assert curve[0][0] == pytest.approx(available_dbm(0.02), abs=0.01)
    assert curve[1][1] == pytest.approx(20 * math.log10(0.5), abs=0.01)
    with pytest.raises(MeasureError, match="rise"):
        desensitisation([steps[0], steps[2], steps[1]])
    with pytest.raises(MeasureError, match="blocker-free"):
        desensitisation([steps[1], steps[0], steps[2]])


def tia_table(zin=130 - 25j, zt=6500 - 2500j, current=4e-6):
    time = np.linspace(0, 400e-9, 4001)
    test_ohm = 100e3
    into = lambda scale: scale * current * np.cos(2 * math.pi * 10e6 * time)
    node = lambda value, sign: sign * (value * current * np.exp(2j * math.pi * 10e6 * time)).real
    return {"time": time, "v(sp)": into(test_ohm), "v(bp)": 0 * time,
            "v(sn)": -into(test_ohm), "v(bn)": 0 * time,
            "v(inp)": node(zin, 1), "v(inn)": node(zin, -1),
            "v(outp)": node(zt, 1), "v(outn)": node(zt, -1)}


def test_tia_figures_in_both_signs():
    zin, zt = tia_figures(tia_table())
    assert zin == pytest.approx(130 - 25j, rel=1e-3)
    assert zt == pytest.approx(6500 - 2500j, rel=1e-3)
    zin, zt = tia_figures(tia_table(zt=-6500 + 2500j))
    assert zt == pytest.approx(-6500 + 2500j, rel=1e-3)


def path_table(currents, emf=2e-3):
    time = np.linspace(0, 180e-9, 3601)
    table = {"time": time}
    for path, current in currents.items():
        table[f"v(src{path})"] = wave(time, emf, 925e6)
        table[f"i(vip{path})"] = (0.5 * current * np.exp(2j * math.pi * 10e6 * time)).real
        table[f"i(vin{path})"] = -table[f"i(vip{path})"]
    return table


def test_path_norton_per_matched_volt():
    short = path_table({1: 2e-4, 2: 1.5e-4j})
    loaded = path_table({1: 2e-4 * 300 / 500, 2: 1.5e-4j * 150 / 350})
    sources = path_norton(short, loaded)
    assert sources[1][0] == pytest.approx(2e-4 / 1e-3, rel=1e-3)
    assert sources[1][1] == pytest.approx(300, rel=1e-3)
    assert sources[2][0] == pytest.approx(1.5e-4j / 1e-3, rel=1e-3)
    assert sources[2][1] == pytest.approx(150, rel=1e-3)


def test_conversion_gain_divides_current_between_paths_and_tia():
    sources = {1: (0.2, 300.0), 2: (0.2, 300.0)}
    assert summing_share([300.0, 300.0], 150.0) == pytest.approx(0.5)
    assert conversion_gain(sources, 150.0, 7000.0) == pytest.approx(7000 * 0.4 * 0.5)
    assert abs(conversion_gain({1: (0.2, 300.0), 2: (-0.2, 300.0)}, 150.0, 7000.0)) < 1e-12


def test_ideal_mixer_conversion():
    assert ideal_conversion(0.25) == pytest.approx(math.sqrt(2) / math.pi)
    assert ideal_conversion(0.5) == pytest.approx(2 / math.pi)


def test_receiver_gain_over_one_period():
    time = np.linspace(0, 181e-9, 3621)
    table = {"time": time, "v(src1)": wave(time, 2e-3, 925e6), "v(src2)": wave(time, 2e-3, 925e6),
             "v(rf1)": wave(time, 1e-3, 925e6), "v(rf2)": wave(time, 1e-3, 925e6),
             "v(out_ip)": wave(time, 0.05, 10e6), "v(out_in)": wave(time, -0.05, 10e6)}
    assert receiver_gain(table) == pytest.approx(100, rel=1e-3)


def test_echoed_figures_and_lo_duty():
    text = "junk\nwidth0_ps = 273\nwidth1_ps = 273.5\nwidth2_ps = 272\nwidth3_ps = 274\n"
    duty, widths = lo_duty(text)
    assert duty == pytest.approx(273.125 / (1e12 / 915e6))
    with pytest.raises(MeasureError, match="width3_ps"):
        lo_duty(text.replace("width3_ps = 274", "lo_phases: missing edge, no figures"))
    with pytest.raises(MeasureError, match="not a number"):
        echoed("width0_ps = abc\n", ["width0_ps"])


def test_command_deck_makes_includes_absolute(tmp_path):
    template = tmp_path / "benches" / "deck.sp"
    template.parent.mkdir()
    template.write_text("Title line\n.include ../circuits/a.spice\n.include stim.inc\n"
                        ".param notch=0\nR1 a 0 1k\n")
    deck = command_deck(template, "/h/header.spice", "/n/netlist.spice", tmp_path,
                        {".param notch=0": ".param notch=1"}).splitlines()
    assert deck[:3] == ["Title line", ".include /h/header.spice", ".include /n/netlist.spice"]
    assert deck[3] == f".include {(tmp_path / 'circuits' / 'a.spice').resolve()}"
    assert deck[4] == f".include {(tmp_path / 'benches' / 'stim.inc').resolve()}"
    assert deck[5] == ".param notch=1"
    with pytest.raises(MeasureError, match="no single line"):
        command_deck(template, "/h", "/n", tmp_path, {".param walk=0": ".param walk=1"})


def test_command_deck_links_the_receiver_files(tmp_path):
    deck = command_deck(ROOT / "benches" / "model_gain.sp", "/h", "/n", tmp_path)
    assert ".include baoweave_rx.spice" in deck.splitlines()
    receiver = (tmp_path / "baoweave_rx.spice").read_text()
    assert "$ROOT" not in receiver and '"./walk_sequencer_cosim.vvp"' in receiver


def test_noise_factor_folds_rf_and_refers_baseband():
    from baoweave_model.noise import (CONVERSION, FOLDING, baseband_factor, noise_figure_db,
                                      rf_factor)
    assert rf_factor(1.5, 1.0) == pytest.approx(2.5)
    assert baseband_factor(2 * CONVERSION ** 2, 1.0) == pytest.approx(1.0)
    assert noise_figure_db(1.0, 0.0) == pytest.approx(10 * math.log10(math.pi ** 2 / 8))
    assert noise_figure_db(2.0, 1.0) == pytest.approx(10 * math.log10(2 * FOLDING + 1))
    assert noise_figure_db(2.0, 1.0) < noise_figure_db(2.0, 2.0) < noise_figure_db(4.0, 2.0)
