import math

import numpy as np
import pytest

from baoweave_bench.tone import MeasureError, amplitude, column, phase_deg, read_table, tone, wrap_deg

IF = 10e6


def uneven_time(stop=281e-9):
    steps = np.where(np.arange(40000) % 3 == 0, 4e-12, 11e-12)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def test_known_amplitude_among_lo_feedthrough():
    time = uneven_time()
    signal = 0.7 + 0.0123 * np.cos(2 * math.pi * IF * time + 0.4) + 0.2 * np.sin(2 * math.pi * 915e6 * time)
    value = tone(time, signal, IF, 80e-9, 2)
    assert abs(value) == pytest.approx(0.0123, rel=2e-3)
    assert phase_deg(value) == pytest.approx(math.degrees(0.4), abs=0.2)


def test_half_amplitude_is_not_mistaken():
    time = uneven_time()
    signal = 0.5 * np.cos(2 * math.pi * IF * time)
    assert amplitude(time, signal, IF, 80e-9, 2) == pytest.approx(0.5, rel=1e-3)
    assert amplitude(time, signal, IF, 80e-9, 2) != pytest.approx(1.0, rel=0.1)


def test_swapped_sign_turns_phase_half_a_turn():
    time = uneven_time()
    plus = np.cos(2 * math.pi * IF * time + 0.3)
    straight = tone(time, plus, IF, 80e-9, 2)
    swapped = tone(time, -plus, IF, 80e-9, 2)
    assert abs(wrap_deg(phase_deg(swapped) - phase_deg(straight))) == pytest.approx(180.0, abs=0.2)


def test_quadrature_lead_has_its_sign():
    time = uneven_time()
    in_phase = tone(time, np.cos(2 * math.pi * IF * time), IF, 80e-9, 2)
    leading = tone(time, np.cos(2 * math.pi * IF * time + math.pi / 2), IF, 80e-9, 2)
    assert wrap_deg(phase_deg(leading) - phase_deg(in_phase)) == pytest.approx(90.0, abs=0.2)


def test_window_beyond_the_data_fails():
    time = uneven_time(stop=200e-9)
    with pytest.raises(MeasureError):
        tone(time, np.cos(2 * math.pi * IF * time), IF, 80e-9, 2)


def test_missing_signal_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time v(out_ip)\n0 0\n1e-9 0.1\n")
    table = read_table(path)
    with pytest.raises(MeasureError):
        column(table, "v(out_in)")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.dat")


@pytest.mark.parametrize("text", [
    "",
    "v(out) time\n0 1\n",
    "time v(out)\n0 1\n1e-9 abc\n",
    "time v(out)\n0 1\n1e-9\n",
    "time v(out)\n0 nan\n1e-9 1\n",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_table(path)
