import math
import re
from pathlib import Path

import numpy as np
import pytest

from baoweave_bench import walk
from baoweave_bench.run import main
from baoweave_bench.stimulus import F_IF, SETTLE
from baoweave_bench.tone import MeasureError

VDD = 1.8
SETTLE_AFTER_STROBE = 60e-9
FIRST_WINDOW = 82e-9
PERIOD = walk.WINDOW + SETTLE_AFTER_STROBE
FIRST_STROBE = FIRST_WINDOW - SETTLE_AFTER_STROBE
DECK = Path(__file__).resolve().parents[1] / "benches" / "walk.sp"
COLUMNS = ("time", "v(out_ip)", "v(out_in)", "v(strobe)", walk.WALK_TIA,
           *walk.PATH1_PARK, *walk.PATH2_PARK)


def ramp(time, middle, edge=100e-12):
    return np.clip((time - middle) / edge + 0.5, 0, 1)


def sequenced_run(amplitudes, order=(0, 1, 2, 3), strobes=4, spacing=None, step=50e-12, first_strobe=FIRST_STROBE):
    """Data of a sequenced walk run: strobe k selects segment order[k], which then gives amplitudes[k]."""
    spacing = spacing or [PERIOD] * (strobes - 1)
    edges = first_strobe + np.concatenate(([0.0], np.cumsum(spacing)))[:strobes]
    stop = first_strobe + SETTLE_AFTER_STROBE + 4 * walk.WINDOW + 3 * SETTLE_AFTER_STROBE + 1e-9
    time = np.arange(0, stop + step / 2, step)
    strobe = sum(ramp(time, edge) - ramp(time, edge + 10e-9) for edge in edges) * VDD

    # logic lines and the segment that drives the output at each time point
    selected = np.full(time.shape, -1)
    for index, edge in enumerate(edges):
        selected[time >= edge + 0.3e-9] = order[index] if index < len(order) else -1
    data = {"time": time, "v(strobe)": strobe, walk.WALK_TIA: VDD * ramp(time, 1e-9)}
    for bit, name in enumerate(walk.PATH1_PARK):
        data[name] = VDD * (selected != bit)
    for name in walk.PATH2_PARK:
        data[name] = np.full(time.shape, VDD)

    # each segment's tone, with a decaying step after its strobe
    amplitude = np.zeros(time.shape)
    for index, edge in enumerate(edges):
        later = time >= edge + 0.3e-9
        size = amplitudes[index] if index < len(amplitudes) else 0.0
        amplitude[later] = size * (1 + 0.5 * np.exp(-(time[later] - edge) / 2e-9))
    tone = amplitude / 2 * np.cos(2 * math.pi * F_IF * time + 0.4)
    data["v(out_ip)"] = 0.9 + tone
    data["v(out_in)"] = 0.9 - tone
    return data


def write_table(path, data):
    path.parent.mkdir(exist_ok=True)
    rows = np.column_stack([data[name] for name in COLUMNS])
    with open(path, "w") as handle:
        handle.write(" ".join(COLUMNS) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


UNIT = 0.86e-3
CLOSE = (UNIT, 1.95 * UNIT, 4.1 * UNIT, 7.6 * UNIT)


def test_known_amplitudes():
    amplitudes, settle = walk.segment_amplitudes(sequenced_run(CLOSE))
    assert settle == pytest.approx(SETTLE_AFTER_STROBE - 1 / 915e6, rel=1e-6)
    for size, expected in zip(walk.SEGMENTS, CLOSE):
        assert amplitudes[size] == pytest.approx(expected, rel=2e-4)
    figures = walk.walk_figures(amplitudes)
    assert figures["error_2_pct"] == pytest.approx(2.5, abs=0.02)
    assert figures["error_4_pct"] == pytest.approx(2.5, abs=0.02)
    assert figures["error_8_pct"] == pytest.approx(5.0, abs=0.02)
    assert figures["amplitude_8_mv"] == pytest.approx(7.6 * UNIT * 1e3, rel=2e-4)


def test_segment_twice_its_size_is_seen():
    doubled = (UNIT, 2 * UNIT, 8 * UNIT, 8 * UNIT)
    figures = walk.walk_figures(walk.segment_amplitudes(sequenced_run(doubled))[0])
    assert figures["error_2_pct"] == pytest.approx(0, abs=0.02)
    assert figures["error_4_pct"] == pytest.approx(100, abs=0.05)


def test_swapped_steps_fail():
    with pytest.raises(MeasureError, match="segment 2"):
        walk.segment_amplitudes(sequenced_run((UNIT, 4 * UNIT, 2 * UNIT, 8 * UNIT), order=(0, 2, 1, 3)))


def test_swapped_amplitudes_fail_the_rows():
    figures = walk.walk_figures(walk.segment_amplitudes(sequenced_run((UNIT, 4 * UNIT, 2 * UNIT, 8 * UNIT)))[0])
    assert figures["error_2_pct"] > 10 and figures["error_4_pct"] > 10


def test_dead_sequencer_fails():
    data = sequenced_run(CLOSE)
    for name in walk.PATH1_PARK:
        data[name] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError, match="not high"):
        walk.segment_amplitudes(data)


@pytest.mark.parametrize("strobes, spacing", [(3, None), (5, [PERIOD] * 3 + [50e-9]), (4, [PERIOD, PERIOD + 2e-9, PERIOD]),
                                              (4, [90e-9] * 3)])
def test_wrong_strobes_fail(strobes, spacing):
    with pytest.raises(MeasureError):
        walk.segment_amplitudes(sequenced_run(CLOSE, strobes=strobes, spacing=spacing))


def test_first_window_inside_the_start_up_settling_fails(monkeypatch):
    first_window = FIRST_STROBE + SETTLE_AFTER_STROBE - 1 / 915e6
    monkeypatch.setattr(walk, "SETTLE", first_window + 1e-9)
    with pytest.raises(MeasureError, match="start-up settling"):
        walk.segment_amplitudes(sequenced_run(CLOSE))
    monkeypatch.setattr(walk, "SETTLE", first_window - 1e-9)
    walk.segment_amplitudes(sequenced_run(CLOSE))


def test_flat_strobe_fails():
    data = sequenced_run(CLOSE)
    data["v(strobe)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError, match="never rises"):
        walk.segment_amplitudes(data)


def test_measure_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(walk, "run_deck", lambda folder, template: folder.mkdir(exist_ok=True))
    write_table(tmp_path / "run" / "walk.dat", sequenced_run(CLOSE, step=0.2e-9))
    assert main(walk.measure) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["error_8_pct"]) == pytest.approx(5.0, abs=0.05)
    assert float(printed["strobe_settle_ns"]) == pytest.approx(60 - 1e9 / 915e6, rel=1e-4)


def test_missing_data_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(walk, "run_deck", lambda folder, template: folder.mkdir(exist_ok=True))
    assert main(walk.measure) == 1


def test_garbled_data_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(walk, "run_deck", lambda folder, template: folder.mkdir(exist_ok=True))
    write_table(tmp_path / "run" / "walk.dat", sequenced_run(CLOSE, step=0.2e-9))
    lines = (tmp_path / "run" / "walk.dat").read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    (tmp_path / "run" / "walk.dat").write_text("\n".join(lines) + "\n")
    assert main(walk.measure) == 1


def test_truncated_or_incomplete_data_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(walk, "run_deck", lambda folder, template: folder.mkdir(exist_ok=True))
    data = sequenced_run(CLOSE, step=0.2e-9)
    short = {name: values[data["time"] < data["time"][-1] - 50e-9] for name, values in data.items()}
    write_table(tmp_path / "run" / "walk.dat", short)
    assert main(walk.measure) == 1
    del data[walk.PATH2_PARK[0]]
    with pytest.raises(MeasureError, match="no signal"):
        walk.segment_amplitudes(data)


def test_deck_timing_matches_the_measurement():
    text = DECK.read_text()
    values = dict(re.findall(r"(\w+)=(\d+(?:\.\d+)?n)\b", re.search(r"(?m)^\.param settle=.*$", text)[0]))
    seconds = {name: float(value[:-1]) * 1e-9 for name, value in values.items()}
    assert seconds["window"] == pytest.approx(walk.WINDOW)
    assert seconds["first_window"] == pytest.approx(FIRST_WINDOW)
    assert seconds["settle"] == pytest.approx(SETTLE_AFTER_STROBE)
    assert seconds["first_window"] >= SETTLE
    assert seconds["reset_release"] < seconds["first_window"] - seconds["settle"]
