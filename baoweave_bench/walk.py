"""Slice-walk ratios: each segment alone against its size times the 1-unit segment."""

import sys

from .gain import differential
from .run import main, table
from .stimulus import F_IF, SETTLE
from .tone import column, tone

SEGMENTS = (1, 2, 4, 8)


def segment_amplitude(data):
    time = column(data, "time")
    return abs(tone(time, differential(data, "out_ip", "out_in"), F_IF, SETTLE, 1))


def walk_figures(amplitudes):
    unit = amplitudes[1]
    figures = {f"amplitude_{size}_mv": 1e3 * amplitudes[size] for size in SEGMENTS}
    for size in SEGMENTS[1:]:
        figures[f"error_{size}_pct"] = abs(amplitudes[size] / (size * unit) - 1) * 100
    return figures


def measure():
    return walk_figures({size: segment_amplitude(table(f"walk{size}.dat")) for size in SEGMENTS})


if __name__ == "__main__":
    sys.exit(main(measure))
