"""DSB noise figure estimate from the frozen-phase .noise runs of the noise bench."""

import math
import os
import re
import sys
from pathlib import Path

from baoweave_model.noise import (CONVERSION, FOLDING, baseband_factor, noise_figure_db,
                                  rf_factor)

from .command import run_deck
from .run import main, run_folder
from .tone import MeasureError

F_RF = 925e6
F_IF = 10e6
SOURCES = ("rs1", "rs2")
ARRAYS = ("xa1", "xa2")
# blocks whose noise enters ahead of the mixer
RF_BLOCKS = ARRAYS + ("xesd1", "xesd2", "xlo")
# bias_gen devices that only feed the LNTA headers; the core feeds every line and counts on both sides
LNTA_LINE = ("xrl", "xcgl", "xmns", "xmpd", "xmpi", "xmnr", "xmpl", "xmnd", "xma1", "xma2", "xma3",
             "xma4", "xmnl", "xclf", "xmls", "xmll", "xmlip", "xmlin", "xmlk")
BASEBAND_LINES = ("xrt", "xcgt", "xmnt", "xmpt", "xrtf", "xctf", "xmts", "xmtl", "xmtip", "xmtin",
                  "xmtk", "xrp", "xcgp", "xmnp", "xmpp", "xcpk")
LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
MIM = "sky130_fd_pr__cap_mim_m3_1"
ARRAY_CELLS = {"slice_array": "xdut.xa1", "slice_array_p2": "xdut.xa2"}
SCALE = 92.5
DECK = Path(__file__).resolve().parent.parent / "benches" / "noise.sp"
SCALED_PRINT = "print scaled_capacitors > noise_scaled.txt"
SEQUENCED_PINS = ("code1", "code2", "park1", "park2", "walk_on")
# one ngspice process for each analysis, by its number in the deck
ANALYSIS = ".param analysis=1"
RUNS = {"rf": 1, "gain": 2, "baseband": 3, "symmetric_gain": 4, "symmetric_baseband": 5}
SCALED_RUNS = ("gain", "baseband", "symmetric_gain", "symmetric_baseband")
# path 2's router code inputs, tied to quadrant 2 (bits 10 for every segment) in the symmetric runs
PATH2_CODES = "+ ip qp in qn park r2_q0 r2_q1 r2_q2 r2_q3 r2_q4 r2_q5 r2_q6 r2_q7"
PATH2_QUADRANT_2 = "+ ip qp in qn park vss vdd vss vdd vss vdd vss vdd"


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


def check_frequency(values, frequency, run):
    if "frequency" not in values:
        raise MeasureError(f"the {run} printout has no frequency")
    if abs(values["frequency"] - frequency) > 1e-6 * frequency:
        raise MeasureError(f"the {run} printout is at {values['frequency']:.6g} Hz, not {frequency:.6g} Hz")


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


def block(device):
    """Instance of the receiver that holds a device, such as xbias, or '' for the bench's own."""
    path = device.split(".")
    return path[2] if len(path) > 3 and path[1] == "xdut" else ""


def side(device, run):
    """Where a device's noise is counted: "rf" in the RF run, "baseband" in the baseband run.

    Each device counts on the side where its noise enters: the arrays, the ESD diodes, the LO and
    the LNTA header line ahead of the mixer, the routers, the TIA, the park bias and their header
    lines behind it. The bias core feeds both and counts in both runs. In each run the devices of
    the other side are set apart as "other"; the arrays' share of the baseband run, for example,
    stands for their RF noise, which the RF run already holds.
    """
    if device in SOURCES:
        return "source"
    if run not in ("rf", "baseband"):
        raise ValueError(f"no run {run!r}")
    name = block(device)
    line = device.split(".")[3] if name == "xbias" else ""
    ahead = name in RF_BLOCKS or line in LNTA_LINE
    behind = name not in RF_BLOCKS and line not in LNTA_LINE
    if name == "xbias" and line not in LNTA_LINE + BASEBAND_LINES:
        ahead = behind = True
    if run == "rf":
        return "rf" if ahead else "other"
    return "baseband" if behind else "other"


def split_noise(devices, run):
    parts = {"source": 0.0, "rf": 0.0, "baseband": 0.0, "other": 0.0}
    for device, power in devices.items():
        parts[side(device, run)] += power
    if parts["source"] <= 0:
        raise MeasureError("no noise from the source resistors rs1 and rs2")
    return parts


def baseband_shares(devices):
    """Noise factor of each block and each device counted at baseband, largest first."""
    parts = split_noise(devices, "baseband")
    scale = 2 * CONVERSION ** 2 * parts["source"]
    counted = {name: power / scale for name, power in devices.items()
               if side(name, "baseband") == "baseband"}
    blocks = {}
    for name, factor in counted.items():
        blocks[block(name) or name] = blocks.get(block(name) or name, 0.0) + factor
    ranked = sorted(counted.items(), key=lambda item: -item[1])
    return sorted(blocks.items(), key=lambda item: -item[1]), ranked


def baseband_terms(baseband_values):
    """Baseband noise factor and the bias generator's share of it."""
    check_frequency(baseband_values, F_IF, "baseband")
    devices = device_noise(baseband_values)
    baseband = split_noise(devices, "baseband")
    blocks, _ = baseband_shares(devices)
    return baseband_factor(baseband["baseband"], baseband["source"]), dict(blocks).get("xbias", 0.0)


def noise_figures(rf_values, baseband_values, frozen_gain, symmetric=None):
    """Figures of the in-phase runs, and of the symmetric cross-check when symmetric holds its
    baseband printout and frozen gain. The cross-check takes the in-phase RF-side factor."""
    check_frequency(rf_values, F_RF, "RF")
    rf = split_noise(device_noise(rf_values), "rf")
    factor_rf = rf_factor(rf["rf"], rf["source"])
    factor_bb, bias = baseband_terms(baseband_values)
    figures = {"nf_db": noise_figure_db(factor_rf, factor_bb)}
    if symmetric is not None:
        symmetric_values, symmetric_gain = symmetric
        # Each path drives its own TIA half, so the output is driven differentially, which gives
        # about twice the in-phase run's frozen gain (1.95 at tt): there the current enters one half
        # and half of it is common mode. Path 2 left on I+ with its input inverted cancels path 1.
        if not 1 < symmetric_gain / frozen_gain < 4:
            raise MeasureError(f"the symmetric run's frozen gain is {symmetric_gain:.4g} against "
                               f"{frozen_gain:.4g} in phase, so path 2 did not reach I-")
        symmetric_bb, symmetric_bias = baseband_terms(symmetric_values)
        figures["nf_symmetric_db"] = noise_figure_db(factor_rf, symmetric_bb)
    figures |= {
        "rf_factor": factor_rf,
        "baseband_factor": factor_bb,
        "bias_factor": bias,
        "folding_factor": FOLDING,
        "conversion_factor": CONVERSION,
        "implied_gain_db": 20 * math.log10(CONVERSION * frozen_gain),
    }
    if symmetric is not None:
        figures["baseband_factor_symmetric"] = symmetric_bb
        figures["bias_factor_symmetric"] = symmetric_bias
        figures["implied_gain_symmetric_db"] = 20 * math.log10(CONVERSION * symmetric_gain)
    return figures


def write_breakdown(path, baseband_values, count=15):
    blocks, devices = baseband_shares(device_noise(baseband_values))
    lines = ["# baseband noise factor by block"]
    lines += [f"{name} {factor:.4g}" for name, factor in blocks]
    lines.append(f"# the {count} largest devices")
    lines += [f"{name} {factor:.4g}" for name, factor in devices[:count]]
    path.write_text("\n".join(lines) + "\n")


def subcircuits(text):
    """Instances of each .subckt in a netlist, as (name, master) pairs in lower case."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells, current = {}, None
    for line in lines:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = cells.setdefault(words[1].lower(), [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if nodes:
                current.append((keyword, nodes[-1].lower()))
    return cells


def mims_below(cells, cell, prefix, depth=0):
    if depth > 20:
        raise MeasureError(f"the netlist nests {cell} too deep")
    for instance, master in cells.get(cell, []):
        if master == MIM:
            yield f"{prefix}.{instance}"
        elif master in cells:
            yield from mims_below(cells, master, f"{prefix}.{instance}", depth + 1)


def array_capacitors(netlist_text):
    """Flattened names of every kit MIM below the two arrays, whatever their devices are called."""
    cells = subcircuits(netlist_text)
    names = []
    for cell, instance in ARRAY_CELLS.items():
        if cell not in cells:
            raise MeasureError(f"the netlist has no {cell}")
        found = list(mims_below(cells, cell, instance))
        if not found:
            raise MeasureError(f"no {MIM} below {cell}")
        names += found
    return names


def check_sequenced_pins(deck_text):
    """The noise deck must hold every pin that passes the walk sequencer at 0.

    d_cosim drives its outputs only after the first time step, so the routers see every sequencer
    output low at each operating point, whatever the pins say. The TIA takes walk from the pin,
    and walk high would put it in slice-walk mode with the routers in normal mode.
    """
    words = " ".join(line for line in deck_text.splitlines() if line.lower().startswith(".param"))
    values = dict(re.findall(r"(\w+)\s*=\s*(\S+)", words))
    wrong = [name for name in SEQUENCED_PINS if values.get(name) != "0"]
    if wrong:
        raise MeasureError(f"the noise deck must set {', '.join(wrong)} to 0, as the sequencer's outputs are "
                           "low at every operating point")


def scaling_lines(capacitors):
    """Control lines that scale every array capacitor, placed ahead of the scaled_capacitors print."""
    lines = [f"let scaled_capacitors = {len(capacitors)}"]
    for name in capacitors:
        lines.append(f"let value = @c.{name}.c1[capacitance]")
        lines.append(f"alter @c.{name}.c1[capacitance] = value*{SCALE}")
    return lines + [SCALED_PRINT]


def simulate():
    """Runs each analysis of the noise deck in its own folder, with the array capacitors scaled."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise MeasureError("SIGNOFF_NETLIST is not set")
    try:
        capacitors = array_capacitors(Path(netlist).read_text())
        check_sequenced_pins(DECK.read_text())
    except OSError as error:
        raise MeasureError(f"cannot read {error.filename}: {error.strerror}") from None
    folder = run_folder()
    scaling = "\n".join(scaling_lines(capacitors))
    for run, analysis in RUNS.items():
        replace = {ANALYSIS: f".param analysis={analysis}", SCALED_PRINT: scaling}
        receiver = {PATH2_CODES: PATH2_QUADRANT_2} if run.startswith("symmetric") else None
        run_deck(folder / run, DECK, replace, receiver)
    return len(capacitors)


def frozen_gain(path):
    gain = read_printout(path)
    if "frozen_gain" not in gain or gain["frozen_gain"] <= 0:
        raise MeasureError(f"{path.parent.name}/{path.name} has no positive frozen_gain")
    return gain["frozen_gain"]


def measure():
    folder = run_folder()
    for run in SCALED_RUNS:
        scaled = read_printout(folder / run / "noise_scaled.txt")
        if scaled.get("scaled_capacitors", 0) < len(ARRAY_CELLS):
            raise MeasureError(f"the {run} run scaled no array capacitor")
    baseband = read_printout(folder / "baseband" / "noise_bb.txt")
    symmetric = read_printout(folder / "symmetric_baseband" / "noise_bb.txt")
    figures = noise_figures(read_printout(folder / "rf" / "noise_rf.txt"), baseband,
                            frozen_gain(folder / "gain" / "noise_gain.txt"),
                            (symmetric, frozen_gain(folder / "symmetric_gain" / "noise_gain.txt")))
    write_breakdown(folder / "noise_breakdown.txt", baseband)
    write_breakdown(folder / "noise_breakdown_symmetric.txt", symmetric)
    return figures


def simulate_and_measure():
    simulate()
    return measure()


if __name__ == "__main__":
    sys.exit(main(simulate_and_measure))
