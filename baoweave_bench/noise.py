"""DSB noise figure estimate from the frozen-phase .noise runs of the noise bench."""

import math
import re
import sys

from .run import main, run_folder
from .tone import MeasureError

FOLDING = math.pi ** 2 / 8
CONVERSION = math.sqrt(2) / math.pi
SOURCES = ("rs1", "rs2")
RF_SIDE = ("xa1", "xa2", "xbias", "xlo")
LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def read_printout(path):
    """Vectors of a one-point ngspice `print all` redirected to a file."""
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise MeasureError(f"{path.name}: cannot read the line {line.strip()!r}")
        try:
            values[match.group(1).lower()] = float(match.group(2).split(",")[0])
        except ValueError:
            raise MeasureError(f"{path.name}: {match.group(2)!r} is not a number") from None
    return values


def device_noise(values):
    """Output noise power density of each device, keyed by its flattened name."""
    if "onoise_spectrum" not in values:
        raise MeasureError("the noise printout has no onoise_spectrum")
    devices = {}
    for name, density in values.items():
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        device = name[len("onoise") + 1:]
        if device.endswith(("_thermal", "_1overf")):
            continue
        if device.startswith("m.") and not device.rsplit(".", 1)[-1].startswith("m"):
            continue
        devices[device] = density ** 2
    total = values["onoise_spectrum"] ** 2
    if not devices or abs(sum(devices.values()) - total) > 0.02 * total:
        raise MeasureError("the device contributions do not add up to onoise_spectrum")
    return devices


def side(device):
    if device in SOURCES:
        return "source"
    path = device.split(".")
    return "rf" if any(block in path for block in RF_SIDE) else "baseband"


def split_noise(devices):
    parts = {"source": 0.0, "rf": 0.0, "baseband": 0.0}
    for device, power in devices.items():
        parts[side(device)] += power
    if parts["source"] <= 0:
        raise MeasureError("no noise from the source resistors rs1 and rs2")
    return parts


def noise_figures(rf_values, baseband_values, frozen_gain):
    rf = split_noise(device_noise(rf_values))
    baseband = split_noise(device_noise(baseband_values))
    factor_rf = 1 + rf["rf"] / rf["source"]
    factor_bb = baseband["baseband"] / (2 * CONVERSION ** 2 * baseband["source"])
    factor = FOLDING * factor_rf + factor_bb
    return {
        "nf_db": 10 * math.log10(factor),
        "rf_factor": factor_rf,
        "baseband_factor": factor_bb,
        "folding_factor": FOLDING,
        "conversion_factor": CONVERSION,
        "implied_gain_db": 20 * math.log10(CONVERSION * frozen_gain),
    }


def measure():
    folder = run_folder()
    gain = read_printout(folder / "noise_gain.txt")
    if "frozen_gain" not in gain or gain["frozen_gain"] <= 0:
        raise MeasureError("noise_gain.txt has no positive frozen_gain")
    return noise_figures(read_printout(folder / "noise_rf.txt"),
                         read_printout(folder / "noise_bb.txt"), gain["frozen_gain"])


if __name__ == "__main__":
    sys.exit(main(measure))
