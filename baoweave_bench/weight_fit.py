"""Output phasors of one weight-fit run: I and Q at each path's IF."""

import sys

from .gain import differential
from .run import main, table
from .tone import column, tone

# the settling of the recorded fit
SETTLE = 80e-9
F_LOW = 10e6
F_HIGH = 20e6


def fit_phasors(data):
    """I and Q phasors at 10 and 20 MHz over one 10 MHz period after settling."""
    time = column(data, "time")
    outputs = {"i": differential(data, "out_ip", "out_in"), "q": differential(data, "out_qp", "out_qn")}
    phasors = {}
    for name, signal in outputs.items():
        phasors[f"{name}_10"] = tone(time, signal, F_LOW, SETTLE, 1)
        phasors[f"{name}_20"] = tone(time, signal, F_HIGH, SETTLE, 2)
    return phasors


def measure():
    figures = {}
    for name, value in fit_phasors(table("weight_fit.dat")).items():
        figures[f"{name}_re_mv"] = 1e3 * value.real
        figures[f"{name}_im_mv"] = 1e3 * value.imag
    return figures


if __name__ == "__main__":
    sys.exit(main(measure))
