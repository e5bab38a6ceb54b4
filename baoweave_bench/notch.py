"""Notch depth on I and Q: the model's code pair against both paths at the first path's code."""

import math
import sys

from .command import BENCHES, run_deck
from .gain import if_tones, if_tones_one_period, input_impedance, return_loss_db
from .run import main, run_folder
from .tone import read_table

# The notch residual settles more slowly than the gain, so the code pair is read from 80 ns.
NOTCH_SETTLE = 80e-9


def notch_figures(reference, notched):
    ref_i, ref_q = if_tones_one_period(reference)
    notch_i, notch_q = if_tones(notched, start=NOTCH_SETTLE)
    figures = {
        "depth_i_db": 20 * math.log10(abs(ref_i) / abs(notch_i)),
        "depth_q_db": 20 * math.log10(abs(ref_q) / abs(notch_q)),
    }
    figures["depth_db"] = min(figures["depth_i_db"], figures["depth_q_db"])
    for path in (1, 2):
        impedance, _ = input_impedance(notched, path)
        figures[f"notch_return_loss{path}_db"] = return_loss_db(impedance)
    figures["notch_return_loss_db"] = min(figures["notch_return_loss1_db"],
                                          figures["notch_return_loss2_db"])
    return figures


def measure():
    folder = run_folder()
    run_deck(folder / "reference", BENCHES / "notch.sp")
    run_deck(folder / "notch", BENCHES / "notch.sp", {".param notch=0": ".param notch=1"})
    return notch_figures(read_table(folder / "reference" / "notch.dat"),
                         read_table(folder / "notch" / "notch.dat"))


if __name__ == "__main__":
    sys.exit(main(measure))
