"""Model bench: block runs at one corner, the predicted conversion gain against the receiver's."""

import sys

from baoweave_bench.command import BENCHES, echoed, run_deck
from baoweave_bench.gain import differential
from baoweave_bench.run import main, run_folder
from baoweave_bench.stimulus import F_IF, F_LO, F_RF, SETTLE
from baoweave_bench.tone import column, lo_free_tone, read_table, tone

from .gain import conversion_gain, gain_db, summing_share
from .lnta import sweep_figures
from .mixer import RF_PERIODS, ideal_conversion, path_norton
from .tia import tia_figures

DECKS = ("model_lnta.sp", "model_path.sp", "model_tia.sp", "lo_phases.sp", "model_gain.sp")
LO_PERIOD_PS = 1e12 / F_LO


def lo_duty(text):
    widths = echoed(text, [f"width{phase}_ps" for phase in range(4)])
    return sum(widths.values()) / len(widths) / LO_PERIOD_PS, widths


def receiver_gain(data):
    """The receiver's I gain over one IF period, with the LO ripple averaged out."""
    time = column(data, "time")
    output = lo_free_tone(time, differential(data, "out_ip", "out_in"), F_IF, SETTLE, 1, 1 / F_LO)
    sources = [tone(time, column(data, f"v(src{path})"), F_RF, SETTLE, RF_PERIODS) for path in (1, 2)]
    matched = sum(abs(source) for source in sources) / 4
    return abs(output) / matched


def model_figures(folder, lo_text):
    lnta = sweep_figures(folder)
    sources = path_norton(read_table(folder / "path_short.dat"), read_table(folder / "path_load.dat"))
    zin, zt = tia_figures(read_table(folder / "tia.dat"))
    duty, widths = lo_duty(lo_text)

    predicted = conversion_gain(sources, zin, zt)
    measured = receiver_gain(read_table(folder / "model_gain.dat"))
    figures = {name: lnta[name] for name in ("gm_ms", "rout_ohm", "b1db_dbm")}
    figures.update({f"lo_{name}": value for name, value in widths.items()})
    figures["lo_duty_pct"] = 100 * duty
    figures["mixer_ideal"] = ideal_conversion(duty)
    for path, (current, resistance) in sources.items():
        figures[f"path{path}_current_ms"] = 1e3 * abs(current)
        figures[f"path{path}_node_ohm"] = abs(resistance)
    figures["tia_zin_ohm"] = abs(zin)
    figures["tia_zt_kohm"] = abs(zt) / 1e3
    figures["tia_share"] = abs(summing_share([resistance for _, resistance in sources.values()], zin))
    figures["gain_model_db"] = gain_db(predicted)
    figures["gain_transistor_db"] = gain_db(measured)
    figures["gain_error_db"] = abs(gain_db(predicted) - gain_db(measured))
    return figures


def measure():
    folder = run_folder()
    logs = {deck: run_deck(folder, BENCHES / deck) for deck in DECKS}
    return model_figures(folder, logs["lo_phases.sp"])


if __name__ == "__main__":
    sys.exit(main(measure))
