import math
import re
from pathlib import Path

import numpy as np
import pytest

from baoweave_bench import notch
from baoweave_bench.run import main
from baoweave_bench.stimulus import F_IF, F_LO, SETTLE
from baoweave_bench.tone import MeasureError

F_RF = 925e6
DECK = Path(__file__).resolve().parents[1] / "benches" / "notch.sp"
COLUMNS = ("time", "v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)", "v(rf1)", "v(rf2)", "v(src1)", "v(src2)")


def run_table(i_amp, q_amp, stop, later_i_amp=None, step=7e-12, start=SETTLE):
    """Receiver outputs with an I tone that may change amplitude one IF period after settling,
    LO spikes on every output and a 60 ohm input on both paths."""
    time = np.arange(0.0, stop, step)
    later = time >= start + 1 / F_IF
    i_tone = np.where(later & (later_i_amp is not None), later_i_amp or 0.0, i_amp)
    spikes = 0.03 * np.cos(2 * math.pi * F_LO * time + 0.3) + 0.01 * np.cos(4 * math.pi * F_LO * time)
    table = {"time": time}
    for name, amplitude, phase in (("i", i_tone, 0.2), ("q", q_amp, 0.2 + math.pi / 2)):
        half = amplitude / 2 * np.cos(2 * math.pi * F_IF * time + phase)
        table[f"v(out_{name}p)"] = 0.6 + half + spikes
        table[f"v(out_{name}n)"] = 0.6 - half
    for path in (1, 2):
        table[f"v(src{path})"] = 6.3e-3 * np.cos(2 * math.pi * F_RF * time)
        table[f"v(rf{path})"] = 6.3e-3 * 60 / 110 * np.cos(2 * math.pi * F_RF * time)
    return table


def reference_run(amplitude=0.2, stop=141e-9):
    return run_table(amplitude, amplitude, stop)


def notch_run(i_amp, q_amp, later_i_amp=None):
    return run_table(i_amp, q_amp, 281e-9, later_i_amp, start=notch.NOTCH_SETTLE)


def test_depth_from_a_one_period_reference():
    figures = notch.notch_figures(reference_run(0.2), notch_run(0.02, 0.002))
    assert figures["depth_i_db"] == pytest.approx(20, abs=0.01)
    assert figures["depth_q_db"] == pytest.approx(40, abs=0.01)
    assert figures["depth_db"] == pytest.approx(20, abs=0.01)
    assert figures["notch_return_loss_db"] == pytest.approx(-20 * math.log10(10 / 110), abs=0.05)


def test_shallower_channel_in_both_orders():
    i_worse = notch.notch_figures(reference_run(0.2), notch_run(0.04, 0.002))
    q_worse = notch.notch_figures(reference_run(0.2), notch_run(0.002, 0.04))
    assert i_worse["depth_db"] == pytest.approx(20 * math.log10(5), abs=0.01)
    assert q_worse["depth_db"] == pytest.approx(20 * math.log10(5), abs=0.01)


def test_notch_run_is_averaged_over_two_periods():
    figures = notch.notch_figures(reference_run(0.2), notch_run(0.002, 0.002, later_i_amp=0.004))
    assert figures["depth_i_db"] == pytest.approx(20 * math.log10(0.2 / 0.003), abs=0.02)


def test_reference_ignores_what_follows_its_period():
    settled = run_table(0.2, 0.2, 281e-9, later_i_amp=0.4, start=SETTLE + 1 / F_LO)
    figures = notch.notch_figures(settled, notch_run(0.002, 0.002))
    assert figures["depth_i_db"] == pytest.approx(40, abs=0.01)


def test_short_runs_fail():
    with pytest.raises(MeasureError):
        notch.notch_figures(reference_run(stop=140.3e-9), notch_run(0.002, 0.002))
    full = notch_run(0.002, 0.002)
    short_notch = {name: values[full["time"] < 279e-9] for name, values in full.items()}
    with pytest.raises(MeasureError):
        notch.notch_figures(reference_run(), short_notch)


def test_deck_stops_where_the_measurement_needs():
    text = DECK.read_text()
    notched, reference = (float(value) * 1e-9 for value in
                          re.search(r"stop_time=\{notch > 0.5 \? ([\d.]+)n : ([\d.]+)n\}", text).groups())
    assert reference >= SETTLE + 1 / F_IF + 0.5 / F_LO
    assert reference < SETTLE + 2 / F_IF
    assert notched >= notch.NOTCH_SETTLE + 2 / F_IF
    assert re.search(r"(?m)^tran 50p \$&stop_time$", text)


def write_table(path, data):
    with open(path, "w") as handle:
        handle.write(" ".join(COLUMNS) + "\n")
        for row in np.column_stack([data[name] for name in COLUMNS])[::5]:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def test_missing_or_garbled_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(notch, "run_deck", lambda folder, template, replace=None: None)
    for folder, data in (("reference", reference_run()), ("notch", notch_run(0.02, 0.02))):
        (tmp_path / folder).mkdir()
        write_table(tmp_path / folder / "notch.dat", data)
    assert main(notch.measure) == 0

    path = tmp_path / "reference" / "notch.dat"
    lines = path.read_text().splitlines()
    lines[400] = lines[400].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    assert main(notch.measure) == 1

    path.unlink()
    assert main(notch.measure) == 1
