"""Differential supply rejection at 10 MHz, referred to the conversion gain."""

import math
import sys

from .gain import differential
from .run import main, table
from .stimulus import F_IF, F_RF, SETTLE
from .tone import column, tone


def psrr_figures(signal, ripple):
    time = column(signal, "time")
    emf = abs(tone(time, column(signal, "v(src1)"), F_RF, SETTLE, 92))
    ripple_time = column(ripple, "time")
    supply = abs(tone(ripple_time, column(ripple, "v(vdd)"), F_IF, SETTLE, 1))

    figures = {}
    for channel, plus, minus in (("i", "out_ip", "out_in"), ("q", "out_qp", "out_qn")):
        wanted = abs(tone(time, differential(signal, plus, minus), F_IF, SETTLE, 1)) / (emf / 2)
        leaked = abs(tone(ripple_time, differential(ripple, plus, minus), F_IF, SETTLE, 1)) / supply
        figures[f"psrr_{channel}_db"] = 20 * math.log10(wanted / leaked)
    figures["psrr_db"] = min(figures["psrr_i_db"], figures["psrr_q_db"])
    return figures


def measure():
    return psrr_figures(table("signal.dat"), table("ripple.dat"))


if __name__ == "__main__":
    sys.exit(main(measure))
