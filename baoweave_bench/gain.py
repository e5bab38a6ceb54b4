"""Conversion gain, I/Q balance and input match from the gain bench."""

import math
import sys

from .command import BENCHES, echoed, run_deck
from .run import main, run_folder
from .stimulus import F_IF, F_LO, F_RF, SETTLE
from .tone import column, lo_free_tone, phase_deg, read_table, tone, wrap_deg

RF_PERIODS = 185
# 92 RF periods are 91.0 LO periods, which keeps the LO's kickback at the pin out of the RF bin
GAIN_RF_PERIODS = 92


def differential(data, plus, minus):
    return column(data, f"v({plus})") - column(data, f"v({minus})")


def if_tones(data, periods=2, start=SETTLE):
    time = column(data, "time")
    i_out = tone(time, differential(data, "out_ip", "out_in"), F_IF, start, periods)
    q_out = tone(time, differential(data, "out_qp", "out_qn"), F_IF, start, periods)
    return i_out, q_out


def if_tones_one_period(data):
    """I and Q output tones over one IF period after settling, each averaged over an LO period.

    The gain settles within the first period, to 0.04 dB of the two-period figure, while the
    notch residual does not, so the notch bench keeps two periods.
    """
    time = column(data, "time")
    i_out = lo_free_tone(time, differential(data, "out_ip", "out_in"), F_IF, SETTLE, 1, 1 / F_LO)
    q_out = lo_free_tone(time, differential(data, "out_qp", "out_qn"), F_IF, SETTLE, 1, 1 / F_LO)
    return i_out, q_out


def input_impedance(data, path, rf_periods=RF_PERIODS):
    """Impedance at the antenna pin, from the pin voltage and the current in the 50 ohm source."""
    time = column(data, "time")
    pin = tone(time, column(data, f"v(rf{path})"), F_RF, SETTLE, rf_periods)
    source = tone(time, column(data, f"v(src{path})"), F_RF, SETTLE, rf_periods)
    current = (source - pin) / 50.0
    return pin / current, abs(source)


def return_loss_db(impedance):
    reflection = abs((impedance - 50.0) / (impedance + 50.0))
    return -20 * math.log10(reflection)


def gain_figures(data):
    i_out, q_out = if_tones_one_period(data)
    figures = {}
    emf = []
    for path in (1, 2):
        impedance, source = input_impedance(data, path, GAIN_RF_PERIODS)
        emf.append(source)
        figures[f"zin{path}_re_ohm"] = impedance.real
        figures[f"zin{path}_im_ohm"] = impedance.imag
        figures[f"return_loss{path}_db"] = return_loss_db(impedance)
    matched_input = sum(emf) / len(emf) / 2
    figures["gain_db"] = 20 * math.log10(abs(i_out) / matched_input)
    figures["gain_q_db"] = 20 * math.log10(abs(q_out) / matched_input)
    figures["iq_gain_error_db"] = abs(20 * math.log10(abs(q_out) / abs(i_out)))
    figures["q_lead_deg"] = wrap_deg(phase_deg(q_out) - phase_deg(i_out))
    figures["iq_phase_error_deg"] = abs(figures["q_lead_deg"] - 90.0)
    figures["return_loss_db"] = min(figures["return_loss1_db"], figures["return_loss2_db"])
    return figures


def measure():
    folder = run_folder()
    text = run_deck(folder / "run", BENCHES / "gain.sp")
    return gain_figures(read_table(folder / "run" / "gain.dat")) | echoed(text, ["power_mw"])


if __name__ == "__main__":
    sys.exit(main(measure))
