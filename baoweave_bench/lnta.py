"""LNTA transconductance into a short, per segment and in all, with the input impedance."""

import sys

from .gain import return_loss_db
from .run import main, table
from .stimulus import F_RF
from .tone import column, tone

START = 20e-9
PERIODS = 37
SEGMENTS = (1, 2, 4, 8)


def lnta_figures(data):
    time = column(data, "time")
    at_rf = lambda name: tone(time, column(data, name), F_RF, START, PERIODS)
    pin = at_rf("v(rf)")
    source = at_rf("v(src)")
    gate = at_rf("v(xa.in)")
    currents = {size: at_rf(f"i(vb{size})") for size in SEGMENTS}
    total = sum(currents.values())

    impedance = pin / ((source - pin) / 50.0)
    figures = {
        "gm_ms": 1e3 * abs(total / gate),
        "gm_pin_ms": 1e3 * abs(total / pin),
        "zin_re_ohm": impedance.real,
        "zin_im_ohm": impedance.imag,
        "return_loss_db": return_loss_db(impedance),
    }
    unit = currents[1]
    for size in SEGMENTS[1:]:
        figures[f"weight_{size}"] = abs(currents[size] / unit)
    return figures


def measure():
    return lnta_figures(table("lnta.dat"))


if __name__ == "__main__":
    sys.exit(main(measure))
