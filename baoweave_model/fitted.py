"""Fitted weights on file, the minimax code search over them, and the weight-fit record."""

import argparse
import json
import math
import sys
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from .fit import (CODE_SETS, OUTPUTS, SWAP_SET, CornerFit, FitError, find_runs, fit_corner,
                  path_weights)
from .weights import SEGMENTS, depth_table, minimax_search, notch_search

CORNERS = ("tt", "ss_cold", "ff_hot")
PHASE_DEG = 45.0
QUADRANTS = ("I+", "Q+", "I-", "Q-")


# file form: base weight and 4 x 4 moves of each output and path, in units

def pair(value):
    return [float(value.real), float(value.imag)]


def save_fits(path, fits, source):
    corners = {}
    for corner, fit in fits.items():
        entry = {"ratio_check": {output: float(fit.ratio_check[output]) for output in OUTPUTS}}
        for (output, number), moves in fit.moves.items():
            entry[f"{output}{number}"] = {
                "base": pair(fit.weights[(output, number)][0]),
                "moves": [[pair(value) for value in row] for row in moves],
            }
        corners[corner] = entry
    Path(path).write_text(json.dumps({"source": source, "corners": corners}, indent=1) + "\n")


def complex_of(value, where):
    if (not isinstance(value, list) or len(value) != 2
            or not all(isinstance(part, (int, float)) and math.isfinite(part) for part in value)):
        raise FitError(f"{where} is not a pair of finite numbers")
    return complex(value[0], value[1])


def load_fits(path):
    """{"source": text, "fits": {corner: CornerFit}} from a file that save_fits wrote."""
    try:
        record = json.loads(Path(path).read_text())
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise FitError(f"{path} is not JSON: {error.msg} at line {error.lineno}") from None
    if not isinstance(record, dict) or not isinstance(record.get("corners"), dict):
        raise FitError(f"{path} has no corners")
    if not record["corners"]:
        raise FitError(f"{path} holds no corner")
    fits = {}
    for corner, entry in record["corners"].items():
        weights, moves = {}, {}
        for output in OUTPUTS:
            for number in (1, 2):
                key = f"{output}{number}"
                where = f"{path}: {corner} {key}"
                part = entry.get(key) if isinstance(entry, dict) else None
                if not isinstance(part, dict) or "base" not in part or "moves" not in part:
                    raise FitError(f"{where} is missing")
                rows = part["moves"]
                if not isinstance(rows, list) or len(rows) != len(SEGMENTS) or any(
                        not isinstance(row, list) or len(row) != 4 for row in rows):
                    raise FitError(f"{where} moves are not {len(SEGMENTS)} by 4")
                move = np.array([[complex_of(value, where) for value in row] for row in rows])
                base = complex_of(part["base"], where)
                moves[(output, number)] = move
                weights[(output, number)] = path_weights(base, move)
        check = entry.get("ratio_check", {})
        fits[corner] = CornerFit(weights, moves, {output: float(check.get(output, math.nan))
                                                  for output in OUTPUTS})
    return {"source": str(record.get("source", "unknown run")), "fits": fits}


# search

def tables(fit):
    return [(fit.weights[(output, 1)], fit.weights[(output, 2)]) for output in OUTPUTS]


def search_fits(fits, phase_deg=PHASE_DEG):
    """The pair whose shallowest corner, worse of I and Q, is deepest; with each corner's depth."""
    corners = list(fits)
    every = [table for corner in corners for table in tables(fits[corner])]
    code1, code2, depths = minimax_search(every, phase_deg)
    worst = {corner: min(depths[len(OUTPUTS) * index:len(OUTPUTS) * (index + 1)])
             for index, corner in enumerate(corners)}
    return code1, code2, worst


def pair_depths(fit, code1, code2, phase_deg=PHASE_DEG):
    return {output: float(depth_table(w1, w2, phase_deg)[code1, code2])
            for output, (w1, w2) in zip(OUTPUTS, tables(fit))}


# runs

def read_phasors(folder, corner):
    from baoweave_bench.tone import MeasureError, read_table
    from baoweave_bench.weight_fit import fit_phasors
    phasors = {}
    for code_set, path in find_runs(folder, corner).items():
        try:
            phasors[code_set] = fit_phasors(read_table(path))
        except MeasureError as error:
            raise FitError(f"{corner} code set {code_set}: {error}") from None
    return phasors


def run_times(folder, corner):
    seconds = []
    for code_set in range(CODE_SETS):
        status = Path(folder, f"{corner}_{code_set}.status")
        try:
            code, elapsed = status.read_text().split()
        except (OSError, ValueError):
            raise FitError(f"{status} is missing or garbled") from None
        if code != "0":
            raise FitError(f"{corner} code set {code_set} failed with exit {code}")
        seconds.append(int(elapsed))
    return seconds


# record

def error_lines(fit, output, number):
    errors = fit.segment_errors(output, number)
    lines = [f"  path {number}, {output.upper()} output: error of segment s in quadrant q against "
             "s units, magnitude % and phase deg"]
    for size in SEGMENTS:
        cells = [f"{QUADRANTS[q]} {100 * abs(1 + errors[(size, q)]) - 100:+6.2f} "
                 f"{math.degrees(np.angle(1 + errors[(size, q)])):+6.2f}" for q in range(1, 4)]
        lines.append(f"    {size}-unit: " + "   ".join(cells))
    by_quadrant = [np.mean([errors[(size, q)] for size in SEGMENTS]) for q in range(1, 4)]
    lines.append("    mean over segments: " + "   ".join(
        f"{QUADRANTS[q + 1]} {100 * abs(e):.2f} %" for q, e in enumerate(by_quadrant)))
    return lines


def record_text(fits, source, phase_deg, times):
    code1, code2, worst = search_fits(fits, phase_deg)
    ideal1, ideal2, ideal_depth = notch_search(phase_deg)
    lines = ["# runs: signoff sim signoff/baoweave.toml weight_fit --corner CORNER --at codeset=K, "
             f"K = 0 to {CODE_SETS - 1}; path 1 extracted, path 2 schematic with path 1's loads",
             "# set 0: every segment of both paths in I+; sets 1 to 12: one segment of both paths "
             "moved to one other quadrant;",
             f"# set {SWAP_SET}: set 0 with the tones swapped. Path 1 at 925 MHz (10 MHz IF), "
             "path 2 at 935 MHz (20 MHz IF).",
             "# weights in units of one ideal unit of path 1's I output at the corner",
             ""]
    for corner, fit in fits.items():
        total = sum(times.get(corner, []))
        lines.append(f"== {corner}: {CODE_SETS} runs, {total / 60:.0f} CPU minutes")
        lines.append("  path 2 against path 1, 10 MHz over 20 MHz ratio: "
                     + ", ".join(f"{output.upper()} {100 * fit.ratio_check[output]:.2f} % apart"
                                 for output in OUTPUTS))
        for output in OUTPUTS:
            for number in (1, 2):
                base = fit.weights[(output, number)][0]
                lines.append(f"  path {number} {output.upper()} base weight {abs(base):.3f} units "
                             f"at {math.degrees(np.angle(base)):+.2f} deg")
        for output in OUTPUTS:
            for number in (1, 2):
                lines += error_lines(fit, output, number)
        lines.append("")

    lines.append(f"== minimax search at {phase_deg:g} degrees, 65,536 pairs, both weights at least "
                 "10.6 units on the ideal grid")
    lines.append(f"  chosen pair: codes {code1} and {code2}")
    for corner, fit in fits.items():
        depths = pair_depths(fit, code1, code2, phase_deg)
        lines.append(f"    {corner}: predicted I {depths['i']:.1f} dB, Q {depths['q']:.1f} dB")
    lines.append(f"  ideal pair: codes {ideal1} and {ideal2} (ideal depth {ideal_depth:.1f} dB)")
    for corner, fit in fits.items():
        depths = pair_depths(fit, ideal1, ideal2, phase_deg)
        lines.append(f"    {corner}: predicted I {depths['i']:.1f} dB, Q {depths['q']:.1f} dB")
    lines.append(f"  shallowest corner of the chosen pair: {min(worst.values()):.1f} dB")
    return "\n".join(lines) + "\n"


def main(argv=None):
    from .codes import fitted_include
    parser = argparse.ArgumentParser(prog="baoweave_model.fitted", description=__doc__)
    parser.add_argument("--runs", type=Path, required=True, help="folder of sweeps/weight_fit.sh")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--record", type=Path, required=True)
    parser.add_argument("--weights", type=Path, required=True)
    parser.add_argument("--include", type=Path, required=True)
    args = parser.parse_args(argv)
    date = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    source = f"make weight-fit on commit {args.commit}, {date}"
    try:
        times = {corner: run_times(args.runs, corner) for corner in CORNERS}
        fits = {corner: fit_corner(read_phasors(args.runs, corner)) for corner in CORNERS}
        save_fits(args.weights, fits, source)
        args.record.write_text(f"# written by {source}\n" + record_text(fits, source, PHASE_DEG,
                                                                         times))
        args.include.write_text(fitted_include(args.weights, PHASE_DEG))
    except FitError as error:
        print(f"weight-fit: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(args.record.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
