"""LNTA of one path: transconductance from the antenna pin, output resistance, desensitisation."""

import math

from baoweave_bench.tone import MeasureError, column, tone

F_BLOCKER = 925e6
F_PROBE = 950e6
START = 20e-9
WINDOW = 40e-9
SOURCE_OHM = 50.0


def norton(short, loaded, load_ohm):
    """Norton current and resistance from the currents into a short and into load_ohm."""
    if short == loaded:
        raise MeasureError("the loaded current equals the short-circuit current")
    return short, load_ohm * loaded / (short - loaded)


def at(data, name, frequency):
    time = column(data, "time")
    return tone(time, column(data, name), frequency, START, round(WINDOW * frequency))


def probe(data):
    """Pin voltage and output current of the probe tone."""
    return at(data, "v(rf)", F_PROBE), at(data, "i(vout)", F_PROBE)


def available_dbm(emf):
    """Available power of a source of EMF amplitude emf behind 50 ohm."""
    return 10 * math.log10(abs(emf) ** 2 / (8 * SOURCE_OHM) / 1e-3)


def lnta_figures(small, loaded, load_ohm):
    pin, current = probe(small)
    _, current_loaded = probe(loaded)
    _, resistance = norton(current, current_loaded, load_ohm)
    return {"gm_ms": 1e3 * abs(current / pin), "rout_ohm": abs(resistance)}


def desensitisation(steps):
    """(blocker dBm, probe gain change in dB) of each blocker step against the first, blocker-free one."""
    if len(steps) < 3:
        raise MeasureError("the blocker sweep needs a blocker-free step and at least two more")
    _, reference = probe(steps[0])
    if abs(at(steps[0], "v(src)", F_BLOCKER)) > 1e-6:
        raise MeasureError("the first blocker step is not blocker-free")
    curve = []
    for data in steps[1:]:
        _, current = probe(data)
        curve.append((available_dbm(at(data, "v(src)", F_BLOCKER)),
                      20 * math.log10(abs(current) / abs(reference))))
    if any(later <= earlier for (earlier, _), (later, _) in zip(curve, curve[1:])):
        raise MeasureError("the blocker steps do not rise")
    return curve


def b1db_dbm(curve, limit_db=-1.0):
    """Blocker power at which the probe gain first falls by 1 dB, interpolated in dB."""
    if curve[0][1] <= limit_db:
        raise MeasureError(f"the probe is already {curve[0][1]:.2f} dB down at {curve[0][0]:.1f} dBm")
    for (low_dbm, low_db), (high_dbm, high_db) in zip(curve, curve[1:]):
        if high_db <= limit_db:
            return low_dbm + (limit_db - low_db) * (high_dbm - low_dbm) / (high_db - low_db)
    raise MeasureError(f"the probe gain never falls by 1 dB up to {curve[-1][0]:.1f} dBm")


BLOCKER_STEPS = 9
LOAD_OHM = 100.0


def sweep_figures(folder):
    """Figures of the model_lnta deck's runs in folder: Gm, Rout, the desensitisation and B1dB."""
    from baoweave_bench.tone import read_table
    steps = [read_table(folder / f"lnta_{step}.dat") for step in range(BLOCKER_STEPS)]
    figures = lnta_figures(steps[0], read_table(folder / "lnta_load.dat"), LOAD_OHM)
    curve = desensitisation(steps)
    for step, (blocker, change) in enumerate(curve, 1):
        figures[f"blocker{step}_dbm"] = round(blocker, 3)
        figures[f"desense{step}_db"] = change
    figures["b1db_dbm"] = b1db_dbm(curve)
    return figures


if __name__ == "__main__":
    import sys

    from baoweave_bench.run import main, run_folder
    sys.exit(main(lambda: sweep_figures(run_folder())))
