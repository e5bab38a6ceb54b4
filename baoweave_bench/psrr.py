"""Differential supply rejection at 10 MHz, referred to the conversion gain."""

import math
import sys

import numpy as np

from .command import BENCHES, run_deck
from .gain import differential
from .run import main, run_folder
from .stimulus import F_IF, F_LO, F_RF, SETTLE
from .tone import MeasureError, column, lo_free_tone, read_table, tone

# one run: the ripple alone from SETTLE, then the wanted tone beside it, as benches/psrr.sp times them
TONE_ON = 141e-9
# The wanted output is within 0.005 dB of its final value 25 ns after the tone starts, at tt and
# at ss_cold with mismatch.
TONE_SETTLE = 30e-9
WANTED_START = TONE_ON + TONE_SETTLE
EMF_RF_PERIODS = 92
SMALLEST_SOURCE = 1e-4
# the antenna source must stay this quiet against the wanted tone until the ripple window ends
QUIET = 1e-3
# A leak this far under the wanted output is below what the transient resolves, and would read
# as a rejection of 140 dB or more.
LEAK_FLOOR = 1e-6


def output_tone(time, signal, start):
    return lo_free_tone(time, signal, F_IF, start, 1, 1 / F_LO)


def psrr_figures(data):
    """Rejection on I and Q, and the worse of the two.

    The ripple window holds the supply leak alone. A steady 10 MHz leak keeps its phasor in the
    wanted window, because both tones are timed from absolute time, so the wanted output is the
    second window's phasor less the first's.
    """
    time = column(data, "time")
    source = column(data, "v(src1)")
    supply = abs(tone(time, column(data, "v(vdd)"), F_IF, SETTLE, 1))
    emf = abs(tone(time, source, F_RF, WANTED_START, EMF_RF_PERIODS))
    if not supply > SMALLEST_SOURCE:
        raise MeasureError(f"the supply carries no ripple ({supply:.3g} V)")
    if not emf > SMALLEST_SOURCE:
        raise MeasureError(f"the wanted window has no tone at the antenna ({emf:.3g} V)")
    ripple_end = SETTLE + 1 / F_IF + 0.5 / F_LO
    early = np.max(np.abs(source[time <= ripple_end]), initial=0.0)
    if early > QUIET * emf:
        raise MeasureError(f"the wanted tone has started before {ripple_end * 1e9:.2f} ns")

    figures = {}
    for channel, plus, minus in (("i", "out_ip", "out_in"), ("q", "out_qp", "out_qn")):
        output = differential(data, plus, minus)
        leak = output_tone(time, output, SETTLE)
        wanted = output_tone(time, output, WANTED_START) - leak
        if not abs(wanted) > 0:
            raise MeasureError(f"the {channel.upper()} output has no wanted tone")
        if not abs(leak) > LEAK_FLOOR * abs(wanted):
            raise MeasureError(f"the {channel.upper()} output shows no supply leak ({abs(leak):.3g} V)")
        gain = abs(wanted) / (emf / 2)
        figures[f"psrr_{channel}_db"] = 20 * math.log10(gain / (abs(leak) / supply))
    figures["psrr_db"] = min(figures["psrr_i_db"], figures["psrr_q_db"])
    return figures


def measure():
    folder = run_folder()
    run_deck(folder / "run", BENCHES / "psrr.sp")
    return psrr_figures(read_table(folder / "run" / "psrr.dat"))


if __name__ == "__main__":
    sys.exit(main(measure))
