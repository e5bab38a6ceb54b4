"""Differential supply rejection at 10 MHz, referred to the conversion gain."""

import math
import sys

from .command import BENCHES, run_deck
from .gain import differential
from .run import main, run_folder
from .stimulus import F_IF, F_RF, SETTLE
from .tone import column, read_table, tone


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
    folder = run_folder()
    run_deck(folder / "signal", BENCHES / "psrr.sp")
    run_deck(folder / "ripple", BENCHES / "psrr.sp", {".param ripple_run=0": ".param ripple_run=1"})
    return psrr_figures(read_table(folder / "signal" / "psrr.dat"),
                        read_table(folder / "ripple" / "psrr.dat"))


if __name__ == "__main__":
    sys.exit(main(measure))
