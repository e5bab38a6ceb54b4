import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).parents[1] / "benches" / "lo_phases.sp"
PERIOD = 1e12 / 915e6
EDGE = 40.0
SUPPLY = 1.8

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def trapezoid(starts, flat, peak=SUPPLY):
    points = [(0.0, 0.0)]
    for start in starts:
        points += [(start, 0.0), (start + EDGE, peak), (start + EDGE + flat, peak), (start + 2 * EDGE + flat, 0.0)]
    return " ".join(f"{time:.3f}p {value:g}" for time, value in points)


def run(tmp_path, flats, delays=(0, 0, 0, 0), turn_on=1.2, peaks=(SUPPLY,) * 4, ramp=0.0):
    """The bench's measurements on straight-edged pulses, with the LO generator and its load left out."""
    control = DECK.read_text()
    control = control[control.index(".control"):]
    lines = ["lo_phases measurement on known pulses", f"vsup vdd 0 {SUPPLY}", "rload vdd 0 1.8k"]
    for phase in range(4):
        starts = [100 + phase * PERIOD / 4 + delays[phase] + period * PERIOD for period in range(7)]
        lines.append(f"vlo{phase} lo{phase} 0 pwl({trapezoid(starts, flats[phase], peaks[phase])})")
    lines.append(f"vturn turn_on 0 pwl(0 {turn_on} 7.2n {turn_on + ramp})")
    lines.append("vsum sum 0 0.5")
    deck = tmp_path / "known.sp"
    deck.write_text("\n".join(lines) + "\n" + control)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    figures = dict((name, float(value)) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return result.returncode, figures


def crossing_width(flat, level):
    fraction = level / SUPPLY
    return flat + EDGE - fraction * EDGE + (1 - fraction) * EDGE


def test_widths_gaps_and_current_at_both_levels(tmp_path):
    flats = (200, 190, 200, 200)
    delays = (0, 0, 6, 0)
    code, figures = run(tmp_path, flats, delays)
    assert code == 0
    assert figures["turn_on_v"] == pytest.approx(1.2, abs=1e-3)
    assert figures["peak_v"] == pytest.approx(SUPPLY, abs=1e-3)
    for phase in range(4):
        assert figures[f"width{phase}_ps"] == pytest.approx(crossing_width(flats[phase], 1.2), abs=0.3)

    # lo1 is narrower, so its gap to lo2 is the widest; lo2 starts late, so the gap after it is the narrowest
    quarter = PERIOD / 4
    gap_after = [quarter + delays[(phase + 1) % 4] - delays[phase] - crossing_width(flats[phase], 1.2) for phase in range(4)]
    assert figures["min_gap_ps"] == pytest.approx(min(gap_after), abs=0.3)
    assert figures["max_gap_ps"] == pytest.approx(max(gap_after), abs=0.3)
    gap_mid = [quarter + delays[(phase + 1) % 4] - delays[phase] - crossing_width(flats[phase], 0.9) for phase in range(4)]
    assert figures["min_gap_mid_ps"] == pytest.approx(min(gap_mid), abs=0.3)
    assert figures["idd_ma"] == pytest.approx(1.0, rel=1e-3)


def test_gap_goes_negative_when_phases_overlap(tmp_path):
    code, figures = run(tmp_path, (260, 200, 200, 200))
    assert code == 0
    assert figures["min_gap_ps"] == pytest.approx(PERIOD / 4 - crossing_width(260, 1.2), abs=0.3)
    assert figures["min_gap_ps"] < 0


def test_pulse_below_the_turn_on_level_fails(tmp_path):
    code, figures = run(tmp_path, (200,) * 4, peaks=(SUPPLY, SUPPLY, 1.0, SUPPLY))
    assert code != 0
    assert "min_gap_ps" not in figures


def test_drifting_turn_on_level_fails(tmp_path):
    code, figures = run(tmp_path, (200,) * 4, ramp=0.05)
    assert code != 0
    assert "min_gap_ps" not in figures
