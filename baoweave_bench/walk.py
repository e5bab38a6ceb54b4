"""Slice-walk ratios from one sequenced run: each segment of path 1 against its size times the 1-unit segment."""

import sys

import numpy as np

from .gain import differential
from .command import BENCHES, run_deck
from .run import main, run_folder
from .stimulus import F_IF, F_LO, SETTLE
from .tone import MeasureError, column, lo_free_tone, read_table

SEGMENTS = (1, 2, 4, 8)
WINDOW = 1 / F_IF
PATH1_PARK = tuple(f"v(xdut.r1_park{bit})" for bit in range(4))
PATH2_PARK = tuple(f"v(xdut.r2_park{bit})" for bit in range(4))
WALK_TIA = "v(xdut.walk_tia)"


def rising_edges(time, signal, threshold):
    """Times at which the signal rises through the threshold, interpolated between samples."""
    above = signal > threshold
    crossings = np.flatnonzero(~above[:-1] & above[1:])
    before, after = crossings, crossings + 1
    fraction = (threshold - signal[before]) / (signal[after] - signal[before])
    return time[before] + fraction * (time[after] - time[before])


def strobe_windows(time, strobe):
    """Start of each segment's one-period window, found from the tester strobes in the data.

    Strobe k selects segment k, and its window ends one LO period before the next strobe, so each
    segment settles for the same time. The last window ends as if a fifth strobe followed.
    """
    high = strobe.max()
    if high < 0.5:
        raise MeasureError(f"the strobe never rises (at most {high:.3g} V)")
    edges = rising_edges(time, strobe, high / 2)
    if edges.size != len(SEGMENTS):
        raise MeasureError(f"{edges.size} strobes in the data, not {len(SEGMENTS)}")
    spacing = np.diff(edges)
    period = spacing.mean()
    if np.ptp(spacing) > 1e-3 * period:
        raise MeasureError("the strobes are not evenly spaced")
    # one LO period clear of the next strobe, which the LO-period average would otherwise reach
    ends = np.append(edges[1:], edges[-1] + period) - 1 / F_LO
    starts = ends - WINDOW
    settle = starts[0] - edges[0]
    if settle < 0:
        raise MeasureError(f"the strobe period of {period * 1e9:.4g} ns is shorter than one IF period")
    if starts[0] < SETTLE * (1 - 1e-6):
        raise MeasureError(f"the first window starts at {starts[0] * 1e9:.4g} ns, "
                           f"before the {SETTLE * 1e9:.0f} ns of start-up settling")
    return starts, settle


def check_step(data, start, index, threshold):
    """The sequencer must hold path 1's segment index alone in walk mode over its whole window."""
    time = column(data, "time")
    inside = (time >= start) & (time <= start + WINDOW)
    wanted = {WALK_TIA: True}
    wanted |= {name: bit != index for bit, name in enumerate(PATH1_PARK)}
    wanted |= {name: True for name in PATH2_PARK}
    for name, high in wanted.items():
        levels = column(data, name)[inside] > threshold
        if not np.all(levels == high):
            raise MeasureError(f"{name} is not {'high' if high else 'low'} throughout the window of "
                               f"segment {SEGMENTS[index]}")


def segment_amplitudes(data):
    time = column(data, "time")
    strobe = column(data, "v(strobe)")
    starts, settle = strobe_windows(time, strobe)
    output = differential(data, "out_ip", "out_in")
    amplitudes = {}
    for index, (size, start) in enumerate(zip(SEGMENTS, starts)):
        check_step(data, start, index, strobe.max() / 2)
        amplitudes[size] = abs(lo_free_tone(time, output, F_IF, start, 1, 1 / F_LO))
    return amplitudes, settle


def walk_figures(amplitudes):
    unit = amplitudes[1]
    if not unit > 0:
        raise MeasureError("the 1-unit segment gives no output")
    figures = {f"amplitude_{size}_mv": 1e3 * amplitudes[size] for size in SEGMENTS}
    for size in SEGMENTS[1:]:
        figures[f"error_{size}_pct"] = abs(amplitudes[size] / (size * unit) - 1) * 100
    return figures


def measure():
    folder = run_folder()
    run_deck(folder / "run", BENCHES / "walk.sp")
    amplitudes, settle = segment_amplitudes(read_table(folder / "run" / "walk.dat"))
    return walk_figures(amplitudes) | {"strobe_settle_ns": settle * 1e9}


if __name__ == "__main__":
    sys.exit(main(measure))
