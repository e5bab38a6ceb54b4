"""Passive mixer and router of each path, seen from the summing nodes as a Norton source."""

import math

from baoweave_bench.stimulus import F_IF, F_LO, F_RF
from baoweave_bench.tone import column, lo_free_tone, tone

from .lnta import norton

LOAD_OHM = 200.0
# the summing nodes are held by sources, so the hold capacitors settle in 40 ns
SETTLE = 40e-9
# whole RF periods inside one IF period
RF_PERIODS = 92
PATHS = (1, 2)


def ideal_conversion(duty):
    """Differential baseband current per RF current of four switches each on for duty of a period."""
    return 2 / math.pi * math.sin(math.pi * duty)


def differential_current(data, path):
    time = column(data, "time")
    current = column(data, f"i(vip{path})") - column(data, f"i(vin{path})")
    return lo_free_tone(time, current, F_IF, SETTLE, 1, 1 / F_LO)


def source_emf(data, path):
    time = column(data, "time")
    return tone(time, column(data, f"v(src{path})"), F_RF, SETTLE, RF_PERIODS)


def path_norton(short, loaded):
    """Each path's differential Norton current per volt of matched input (half the EMF) and the
    resistance of each summing node."""
    sources = {}
    for path in PATHS:
        current, resistance = norton(differential_current(short, path),
                                     differential_current(loaded, path), LOAD_OHM)
        matched = abs(source_emf(short, path)) / 2
        sources[path] = (current / matched, resistance)
    return sources
