"""Curves of the datasheet, from the fitted weights, model_lnta runs and a sign-off run."""

import argparse
import csv
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from baoweave_bench.tone import MeasureError

from .bench import echoed
from .fit import FitError
from .fitted import load_fits, search_fits
from .lnta import BLOCKER_STEPS, sweep_figures
from .weights import CODES

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
CONFIG = "signoff/baoweave.toml"
ANGLES = tuple(range(-180, 181, 5))
PHASE_DEG = 45.0

NOTCH_LIMIT_DB = 20.0
GAIN_LIMIT_DB = 26.0
B1DB_STRETCH_DBM = -25.0
DESENSE_DB = -1.0

# depths of ideal weights reach hundreds of dB, so the curves are drawn up to this ceiling
DEPTH_CEILING_DB = 60.0
BEAM_FLOOR_DB = -60.0

WIDTH_IN, HEIGHT_IN, DPI = 6.4, 4.2, 100
SIMULATIONS_AT_ONCE = 2


class PlotError(Exception):
    """A curve that cannot be drawn from its inputs."""


# inputs

CODE_PARAM = re.compile(r"\b(p[12]_code)\s*=\s*([^\s*]+)")


def read_codes(path):
    """(p1_code, p2_code) of a notch code include."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        if not line.lstrip().lower().startswith(".param"):
            continue
        for name, value in CODE_PARAM.findall(line):
            if name in found:
                raise PlotError(f"{path} sets {name} twice")
            found[name] = value
    codes = []
    for name in ("p1_code", "p2_code"):
        if name not in found:
            raise PlotError(f"{path} sets no {name}")
        try:
            code = int(found[name])
        except ValueError:
            raise PlotError(f"{path}: {name}={found[name]} is not a whole number") from None
        if not 0 <= code < CODES:
            raise PlotError(f"{path}: {name}={code} is outside 0 to {CODES - 1}")
        codes.append(code)
    return tuple(codes)


VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]


def read_values(path):
    """{(row, where): (value, unit)} of a sign-off run's spec/values.csv."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    lines = csv.reader(text.splitlines())
    if next(lines, None) != VALUE_COLUMNS:
        raise PlotError(f"{path} does not begin with the columns {','.join(VALUE_COLUMNS)}")
    values = {}
    for number, fields in enumerate(lines, 2):
        if len(fields) != len(VALUE_COLUMNS):
            raise PlotError(f"{path} line {number} has {len(fields)} fields, not "
                            f"{len(VALUE_COLUMNS)}")
        row, where, value, unit, _ = fields
        try:
            figure = float(value)
        except ValueError:
            raise PlotError(f"{path} line {number}: {value!r} is not a number") from None
        if not math.isfinite(figure):
            raise PlotError(f"{path} line {number}: {value!r} is not finite")
        if (row, where) in values:
            raise PlotError(f"{path} holds {row} at {where} twice")
        values[(row, where)] = (figure, unit)
    return values


def row_values(values, row, corners, unit, source):
    """{corner: value} of one row; every corner must be there, in the given unit."""
    picked = {}
    for corner in corners:
        if (row, corner) not in values:
            raise PlotError(f"{source} has no {row} at {corner}")
        value, found_unit = values[(row, corner)]
        if found_unit != unit:
            raise PlotError(f"{source}: {row} at {corner} is in {found_unit!r}, not {unit!r}")
        picked[corner] = value
    return picked


def printed_figures(path, names):
    """Figures that a bench printed as 'name = number' into its log."""
    try:
        figures = echoed(Path(path).read_text(), names)
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    except MeasureError as error:
        raise PlotError(f"{path}: {error}") from None
    for name, value in figures.items():
        if not math.isfinite(value):
            raise PlotError(f"{path}: {name} is not finite")
    return figures


def bench_log(run, bench, corner):
    """The log into which a bench's script printed its figures at one corner."""
    folder = Path(run, "spec", bench, corner)
    for name in ("command.log", "post.log"):
        if (folder / name).is_file():
            return folder / name
    raise PlotError(f"{folder} holds no command.log or post.log; was {bench} run at {corner}?")


def lnta_folder(out):
    """The run folder under a model_lnta --out folder, the one that holds lnta_0.dat."""
    found = sorted(Path(out).glob("**/lnta_0.dat"))
    if len(found) != 1:
        raise PlotError(f"{len(found)} lnta_0.dat files under {out}, not one")
    return found[0].parent


# model curves

def check_angle(angle):
    if not math.isfinite(angle) or not -180.0 <= angle <= 180.0:
        raise PlotError(f"angle {angle} is outside -180 to 180 degrees")
    return angle


def beam_levels(fit, code1, code2, phases_deg, output="i"):
    """Output of the pair and of both paths at code1 over phase, in dB of the in-phase peak."""
    phases = np.array([check_angle(float(phase)) for phase in phases_deg])
    w1, w2 = fit.weights[(output, 1)], fit.weights[(output, 2)]
    rotation = np.exp(-1j * np.radians(phases))
    pair = np.abs(w1[code1] + w2[code2] * rotation)
    in_phase = np.abs(w1[code1] + w2[code1] * rotation)
    peak = in_phase.max()
    if peak <= 0:
        raise PlotError(f"code {code1} gives no output in phase")
    floor = peak * 10 ** (BEAM_FLOOR_DB / 20)
    return (20 * np.log10(np.maximum(pair, floor) / peak),
            20 * np.log10(np.maximum(in_phase, floor) / peak))


def notch_curve(fits, angles):
    """[(angle, code1, code2, {corner: depth})] of the minimax search at each angle.

    Angles where the search has no answer, or only an undefined depth, are left out.
    """
    curve = []
    for angle in angles:
        check_angle(angle)
        try:
            code1, code2, worst = search_fits(fits, angle)
        except ValueError:
            continue
        if not all(math.isfinite(depth) or depth == math.inf for depth in worst.values()):
            continue
        curve.append((angle, code1, code2, worst))
    if not curve:
        raise PlotError("the search has an answer at none of the angles")
    return curve


# figures

def new_figure(footer):
    from matplotlib.figure import Figure

    figure = Figure(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    figure.subplots_adjust(left=0.11, right=0.97, top=0.91, bottom=0.19)
    figure.text(0.01, 0.015, footer, fontsize=6.5, color="0.35")
    return figure, figure.add_subplot()


def save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    return path


def draw_beam(record, codes, path):
    code1, code2 = codes
    phases = np.linspace(-180, 180, 721)
    figure, axes = new_figure(f"made by make plots from the fitted weights of {record['source']}")
    for corner, fit in record["fits"].items():
        pair, in_phase = beam_levels(fit, code1, code2, phases)
        colour = COLOURS.get(corner)
        axes.plot(phases, pair, color=colour, label=f"{corner}, codes {code1} and {code2}")
        axes.plot(phases, in_phase, color=colour, linestyle="--", linewidth=0.9,
                  label=f"{corner}, both at {code1}")
    axes.axvline(PHASE_DEG, color="0.5", linewidth=0.8, linestyle=":")
    axes.set_xlim(-180, 180)
    axes.set_xticks(range(-180, 181, 45))
    axes.set_ylim(BEAM_FLOOR_DB, 3)
    axes.set_xlabel("inter-element phase, rf2 lagging rf1 (degrees)")
    axes.set_ylabel("I output (dB of the in-phase peak)")
    axes.set_title("Beam pattern of the notch code pair, model", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6.5, loc="lower left", ncol=2)
    return save(figure, path)


def draw_notch(record, path):
    curve = notch_curve(record["fits"], ANGLES)
    angles = [angle for angle, *_ in curve]
    figure, axes = new_figure(f"made by make plots from the fitted weights of {record['source']}")
    for corner in record["fits"]:
        depths = [min(depth[corner], DEPTH_CEILING_DB) for *_, depth in curve]
        axes.plot(angles, depths, color=COLOURS.get(corner), linewidth=0.9, label=corner)
    shallowest = [min(min(depth.values()), DEPTH_CEILING_DB) for *_, depth in curve]
    axes.plot(angles, shallowest, color="black", linewidth=1.8, label="shallowest corner")
    axes.axhline(NOTCH_LIMIT_DB, color="tab:purple", linestyle="--", linewidth=1,
                 label=f"{NOTCH_LIMIT_DB:g} dB limit")
    axes.axvline(PHASE_DEG, color="0.5", linewidth=0.8, linestyle=":")
    axes.set_xlim(-180, 180)
    axes.set_xticks(range(-180, 181, 45))
    axes.set_ylim(0, DEPTH_CEILING_DB + 2)
    axes.set_xlabel("blocker angle, rf2 lagging rf1 (degrees)")
    axes.set_ylabel(f"notch depth, worse of I and Q (dB, drawn to {DEPTH_CEILING_DB:g})")
    axes.set_title("Notch depth with the model's own code pair at each angle", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower center", ncol=5)
    return save(figure, path)


def draw_compression(sweeps, footer, path):
    figure, axes = new_figure(footer)
    for corner, figures in sweeps.items():
        blocker = [figures[f"blocker{step}_dbm"] for step in range(1, BLOCKER_STEPS)]
        desense = [figures[f"desense{step}_db"] for step in range(1, BLOCKER_STEPS)]
        colour = COLOURS.get(corner)
        axes.plot(blocker, desense, color=colour, marker=".",
                  label=f"{corner}, B1dB {figures['b1db_dbm']:.1f} dBm")
        axes.plot([figures["b1db_dbm"]], [DESENSE_DB], color=colour, marker="o",
                  fillstyle="none")
    axes.axhline(DESENSE_DB, color="0.4", linestyle="--", linewidth=1, label="1 dB desensitisation")
    axes.axvline(B1DB_STRETCH_DBM, color="tab:purple", linestyle="--", linewidth=1,
                 label=f"{B1DB_STRETCH_DBM:g} dBm stretch limit")
    axes.set_xlabel("blocker at 925 MHz, available power (dBm)")
    axes.set_ylabel("probe gain change at 950 MHz (dB)")
    axes.set_title("In-notch desensitisation, path 1 LNTA (extracted array)", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    return save(figure, path)


def gain_figures(run):
    """{series: {corner: dB}} of the gain bench's row and the model bench's figures."""
    source = Path(run, "spec", "values.csv")
    transistor = row_values(read_values(source), "conversion_gain", CORNERS, "dB", source)
    model, reference = {}, {}
    for corner in CORNERS:
        printed = printed_figures(bench_log(run, "model", corner),
                                  ["gain_model_db", "gain_transistor_db"])
        model[corner] = printed["gain_model_db"]
        reference[corner] = printed["gain_transistor_db"]
    return {"transistor, gain bench": transistor, "transistor, model bench": reference,
            "model": model}


def draw_gain(run, path, name=None):
    series = gain_figures(run)
    figure, axes = new_figure(f"made by make plots from the sign-off run {name or 'in ' + str(run)}")
    places = np.arange(len(CORNERS))
    styles = {"transistor, gain bench": ("s", -0.12), "transistor, model bench": ("D", 0.0),
              "model": ("o", 0.12)}
    for name, values in series.items():
        marker, shift = styles[name]
        axes.plot(places + shift, [values[corner] for corner in CORNERS], linestyle="none",
                  marker=marker, markersize=7, label=name)
    axes.axhline(GAIN_LIMIT_DB, color="tab:purple", linestyle="--", linewidth=1,
                 label=f"{GAIN_LIMIT_DB:g} dB limit")
    highest = max(max(values.values()) for values in series.values())
    axes.set_ylim(GAIN_LIMIT_DB - 4, highest + 4)
    axes.set_xticks(places)
    axes.set_xticklabels(CORNERS)
    axes.set_xlim(-0.6, len(CORNERS) - 0.4)
    axes.set_ylabel("conversion gain to differential I (dB)")
    axes.set_title("Conversion gain, both paths in phase, top TIA setting", fontsize=10)
    axes.grid(alpha=0.3, axis="y")
    axes.legend(fontsize=7, loc="lower right")
    return save(figure, path)


# model_lnta runs

def simulate_lnta(signoff, runs, corner):
    out = Path(runs, f"lnta_{corner}")
    log = Path(runs, f"lnta_{corner}.log")
    log.parent.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    with open(log, "w") as handle:
        done = subprocess.run([signoff, "sim", CONFIG, "model_lnta", "--corner", corner,
                               "--out", str(out)], stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise PlotError(f"signoff sim model_lnta at {corner} ended with exit {done.returncode}, "
                        f"see {log}")
    print(f"plots: model_lnta at {corner} took {time.monotonic() - started:.0f} s", flush=True)
    return lnta_folder(out)


def lnta_sweep(folder):
    try:
        return sweep_figures(folder)
    except MeasureError as error:
        raise PlotError(f"{folder}: {error}") from None


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="baoweave_model.plots", description=__doc__)
    parser.add_argument("--weights", type=Path, required=True, help="fitted weights (JSON)")
    parser.add_argument("--codes", type=Path, required=True, help="notch code include")
    parser.add_argument("--signoff-run", type=Path, required=True,
                        help="folder of a sign-off run of the receiver")
    parser.add_argument("--runs", type=Path, required=True, help="folder for the model_lnta runs")
    parser.add_argument("--out", type=Path, required=True, help="folder of the PNGs")
    parser.add_argument("--commit", required=True, help="commit named in the in-notch curve")
    parser.add_argument("--run-name", help="how the gain curve's footer names the sign-off run")
    parser.add_argument("--signoff", default="signoff")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")

    failures = []

    def attempt(name, draw):
        try:
            print(f"plots: wrote {draw()}", flush=True)
        except (PlotError, FitError, MeasureError) as error:
            failures.append(name)
            print(f"plots: {name}: {error}", file=sys.stderr, flush=True)

    # the simulations run while the other curves are drawn
    pool = ThreadPoolExecutor(max_workers=SIMULATIONS_AT_ONCE)
    jobs = {corner: pool.submit(simulate_lnta, args.signoff, args.runs, corner)
            for corner in CORNERS}

    attempt("beam_pattern.png", lambda: draw_beam(load_fits(args.weights), read_codes(args.codes),
                                                  args.out / "beam_pattern.png"))
    attempt("notch_vs_angle.png",
            lambda: draw_notch(load_fits(args.weights), args.out / "notch_vs_angle.png"))
    attempt("gain_corners.png",
            lambda: draw_gain(args.signoff_run, args.out / "gain_corners.png", args.run_name))

    def compression():
        folders = {corner: job.result() for corner, job in jobs.items()}
        sweeps = {corner: lnta_sweep(folder) for corner, folder in folders.items()}
        footer = (f"made by make plots from signoff sim model_lnta in {args.runs} on "
                  f"{args.commit}, path 1 extracted")
        return draw_compression(sweeps, footer, args.out / "in_notch_compression.png")

    attempt("in_notch_compression.png", compression)
    pool.shutdown()

    if failures:
        print(f"plots: not made: {', '.join(failures)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
