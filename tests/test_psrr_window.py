import math
import re
from pathlib import Path

import numpy as np
import pytest

from baoweave_bench import psrr
from baoweave_bench.stimulus import SETTLE
from baoweave_bench.tone import MeasureError, read_table

F_IF, F_LO, F_RF = 10e6, 915e6, 925e6
DECK = Path(__file__).resolve().parent.parent / "benches" / "psrr.sp"


def uneven_time(stop):
    steps = np.where(np.arange(60000) % 3 == 0, 4e-12, 11e-12)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def run_table(leak_i=(3e-3, 0.7), leak_q=(2e-3, -2.1), wanted_i=(10e-3, 0.2), wanted_q=(12e-3, 1.9),
              ripple=0.01, emf=2e-3, tone_on=141e-9, stop=272e-9, start=0.0):
    """A psrr run: a steady leak of the ripple from the start, and the wanted tone from tone_on
    settling with 4 ns, beside LO feedthrough and an offset. Amplitudes are differential, in V."""
    time = uneven_time(stop)
    time = time[time >= start]
    on = time >= tone_on
    settled = np.where(on, 1 - np.exp(-(time - tone_on) / 4e-9), 0.0)
    omega = 2 * math.pi * F_IF
    table = {"time": time}
    table["v(vdd)"] = 1.8 + ripple * np.sin(omega * time)
    table["v(src1)"] = np.where(on, emf * np.sin(2 * math.pi * F_RF * (time - tone_on)), 0.0)
    feedthrough = 0.03 * np.cos(2 * math.pi * F_LO * time + 0.4) + 0.01 * np.cos(4 * math.pi * F_LO * time)
    for channel, leak, wanted in (("i", leak_i, wanted_i), ("q", leak_q, wanted_q)):
        output = (leak[0] * np.cos(omega * time + leak[1])
                  + settled * wanted[0] * np.cos(omega * time + wanted[1]) + 0.004 + feedthrough)
        table[f"v(out_{channel}p)"] = 0.6 + output / 2
        table[f"v(out_{channel}n)"] = 0.6 - output / 2
    return table


def expected_db(wanted, leak, ripple=0.01, emf=2e-3):
    return 20 * math.log10((wanted / (emf / 2)) / (leak / ripple))


def test_known_rejection_with_the_leak_beside_the_wanted_tone():
    figures = psrr.psrr_figures(run_table())
    assert figures["psrr_i_db"] == pytest.approx(expected_db(10e-3, 3e-3), abs=0.01)
    assert figures["psrr_q_db"] == pytest.approx(expected_db(12e-3, 2e-3), abs=0.01)
    assert figures["psrr_db"] == figures["psrr_i_db"]


def test_wanted_tone_of_either_sign_has_its_leak_taken_out():
    # Against a leak a third of the wanted tone, a leak added instead of taken out moves the
    # figure by 2 dB, and differently for the two signs.
    for phase in (0.7, 0.7 + math.pi):
        figures = psrr.psrr_figures(run_table(wanted_i=(9e-3, phase)))
        assert figures["psrr_i_db"] == pytest.approx(expected_db(9e-3, 3e-3), abs=0.01)


@pytest.mark.parametrize("change, shift_db", [
    ({"leak_i": (6e-3, 0.7)}, -6.02),
    ({"wanted_i": (20e-3, 0.2)}, 6.02),
    ({"ripple": 0.02}, 6.02),
    ({"emf": 4e-3}, -6.02),
])
def test_factor_of_two_moves_the_figure_six_db(change, shift_db):
    base = psrr.psrr_figures(run_table())["psrr_i_db"]
    changed = psrr.psrr_figures(run_table(**change))["psrr_i_db"]
    assert changed == pytest.approx(base + shift_db, abs=0.02)
    assert changed != pytest.approx(base, abs=5)


def test_worse_channel_in_both_orders():
    i_worse = psrr.psrr_figures(run_table(leak_i=(4e-3, 0.7), leak_q=(1e-3, -2.1), wanted_q=(10e-3, 1.9)))
    q_worse = psrr.psrr_figures(run_table(leak_i=(1e-3, 0.7), leak_q=(4e-3, -2.1), wanted_q=(10e-3, 1.9)))
    assert i_worse["psrr_db"] == pytest.approx(expected_db(10e-3, 4e-3), abs=0.01)
    assert q_worse["psrr_db"] == pytest.approx(expected_db(10e-3, 4e-3), abs=0.01)
    assert i_worse["psrr_q_db"] == pytest.approx(expected_db(10e-3, 1e-3), abs=0.01)


@pytest.mark.parametrize("cut", [{"stop": 271e-9}, {"start": 50e-9}])
def test_windows_beyond_the_data_fail(cut):
    with pytest.raises(MeasureError):
        psrr.psrr_figures(run_table(**cut))


def test_wanted_tone_inside_the_ripple_window_fails():
    with pytest.raises(MeasureError):
        psrr.psrr_figures(run_table(tone_on=130e-9))


@pytest.mark.parametrize("change", [{"ripple": 0.0}, {"emf": 0.0}, {"leak_i": (0.0, 0.0)}])
def test_missing_ripple_tone_or_leak_fails(change):
    with pytest.raises(MeasureError):
        psrr.psrr_figures(run_table(**change))


def test_garbled_or_incomplete_table_fails(tmp_path):
    table = run_table()
    names = list(table)
    path = tmp_path / "psrr.dat"
    rows = np.column_stack([table[name] for name in names])[::50]
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    lines[40] = lines[40][:25] + " #garbled"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        read_table(path)
    del table["v(vdd)"]
    with pytest.raises(MeasureError):
        psrr.psrr_figures(table)


def spice_number(text):
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def test_deck_times_the_tone_and_the_run_as_the_measurement():
    text = DECK.read_text()
    tones = re.findall(r"^alter @vs([12])\[sin\] = \[ (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) \]$", text, re.M)
    assert sorted(tone[0] for tone in tones) == ["1", "2"]
    for _, offset, amplitude, frequency, delay, damping, phase in tones:
        assert spice_number(delay) == pytest.approx(psrr.TONE_ON)
        assert spice_number(frequency) == pytest.approx(F_RF)
        assert spice_number(amplitude) == pytest.approx(2e-3)
        assert spice_number(offset) == spice_number(damping) == spice_number(phase) == 0
    stop = spice_number(re.search(r"^tran \S+ (\S+)$", text, re.M).group(1))
    assert stop >= psrr.WANTED_START + 1 / F_IF + 0.5 / F_LO
    assert psrr.TONE_ON > SETTLE + 1 / F_IF + 0.5 / F_LO
