import math

import numpy as np
import pytest

from baoweave_bench.tone import (MeasureError, amplitude, column, lo_free_tone, phase_deg, read_table,
                                 tone, wrap_deg)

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


def switching_signal(time, amplitude=1e-5, phase=0.7, spikes=7e-4):
    """An IF tone under LO-rate spikes a hundred times larger, as at a held summing node."""
    lo = 1 / 915e6
    spike = spikes * (np.mod(time, lo) < 0.1 * lo)
    return amplitude * np.cos(2 * math.pi * 10e6 * time + phase) + spike


def test_lo_free_tone_removes_the_switching_spikes():
    time = np.sort(np.concatenate((np.linspace(0, 181e-9, 90001), [50.123e-9, 99.77e-9])))
    signal = switching_signal(time)
    plain = tone(time, signal, 10e6, 80e-9, 1)
    clean = lo_free_tone(time, signal, 10e6, 80e-9, 1, 1 / 915e6)
    assert abs(clean) == pytest.approx(1e-5, rel=2e-3)
    assert math.degrees(np.angle(clean)) == pytest.approx(math.degrees(0.7), abs=0.2)
    assert abs(abs(plain) / 1e-5 - 1) > 0.05
    doubled = lo_free_tone(time, 2 * signal, 10e6, 80e-9, 1, 1 / 915e6)
    assert abs(doubled) == pytest.approx(2e-5, rel=2e-3)


def test_lo_free_tone_needs_half_a_period_beyond_the_window():
    time = np.linspace(0, 180e-9, 9001)
    with pytest.raises(MeasureError, match="half an LO period"):
        lo_free_tone(time, switching_signal(time), 10e6, 80e-9, 1, 1 / 915e6)
