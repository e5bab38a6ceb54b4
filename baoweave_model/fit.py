"""Per-segment, per-quadrant weights of both paths from the weight-fit runs, by comparing codes.

Set 0 has every segment of both paths in I+ (code 0). Sets 1 to 12 move one segment of both paths
to one other quadrant. Path 1 is read at the 10 MHz IF and path 2 at 20 MHz, and set 13 swaps the
two tones, which ties path 2 at 10 MHz to path 1. A code's weight is then the base weight plus the
moves of its segments, W(code) = W(0) + sum over s of [W(s to q_s) - W(0)]. The weight of a segment
in its base quadrant is never seen alone, and it need not be, because it cancels in every sum.
"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .weights import CODES, SEGMENTS, path_weight, quadrants

CODE_SETS = 14
SWAP_SET = 13
OUTPUTS = ("i", "q")
UNITS = sum(SEGMENTS)


class FitError(Exception):
    """Weight-fit runs that are missing, garbled or inconsistent."""


def code_set_move(code_set):
    """(segment index, quadrant) that a set moves, or None for the base and swap sets."""
    if not 0 <= code_set < CODE_SETS:
        raise FitError(f"code set {code_set} is outside 0 to {CODE_SETS - 1}")
    if code_set in (0, SWAP_SET):
        return None
    return (code_set - 1) // 3, (code_set - 1) % 3 + 1


def code_set_code(code_set):
    move = code_set_move(code_set)
    return 0 if move is None else move[1] << (2 * move[0])


def path_moves(base, moved):
    """moves[s][q] = W(segment s in quadrant q) - W(0), zero in the base quadrant."""
    moves = np.zeros((len(SEGMENTS), 4), dtype=complex)
    for (segment, quadrant), value in moved.items():
        moves[segment, quadrant] = value - base
    return moves


def path_weights(base, moves):
    """Weight of every code from the base weight and the segment moves."""
    weights = np.empty(CODES, dtype=complex)
    for code in range(CODES):
        weights[code] = base + sum(moves[segment, quadrant]
                                   for segment, quadrant in enumerate(quadrants(code)))
    return weights


@dataclass
class CornerFit:
    """Fitted weights of one corner, in units of one ideal unit of path 1's I output."""
    weights: dict            # (output, path) -> 256 complex weights
    moves: dict              # (output, path) -> 4 x 4 complex moves
    ratio_check: dict        # output -> |r10/r20 - 1|, path 2 against path 1 at both IFs

    def segment_errors(self, output, path):
        """Error of each segment and quadrant against s exp(-jq pi/2) units.

        The base quadrant takes s/15 of the base weight, the one gauge that the fit leaves free.
        """
        base = self.weights[(output, path)][0]
        unit = base / UNITS
        errors = {}
        for index, size in enumerate(SEGMENTS):
            for quadrant in range(4):
                fitted = size * unit + self.moves[(output, path)][index, quadrant]
                ideal = size * unit * np.exp(-0.5j * math.pi * quadrant)
                errors[(size, quadrant)] = fitted / ideal - 1
        return errors


def fit_corner(phasors):
    """CornerFit from {code set: {"i_10", "q_10", "i_20", "q_20": complex}} of one corner."""
    missing = [code_set for code_set in range(CODE_SETS) if code_set not in phasors]
    if missing:
        raise FitError(f"code sets {missing} are missing")
    weights, moves, ratio_check = {}, {}, {}
    for output in OUTPUTS:
        low, high = f"{output}_10", f"{output}_20"
        moved = {code_set_move(code_set): code_set for code_set in range(1, SWAP_SET)}

        base1 = phasors[0][low]
        moves1 = path_moves(base1, {move: phasors[code_set][low] for move, code_set in moved.items()})

        # path 2 at 20 MHz, brought to 10 MHz by its base code in the swapped set
        base2_high = phasors[0][high]
        moves2_high = path_moves(base2_high,
                                 {move: phasors[code_set][high] for move, code_set in moved.items()})
        if abs(base1) == 0 or abs(base2_high) == 0:
            raise FitError(f"the base code gives no {output} output")
        scale = phasors[SWAP_SET][low] / base2_high
        base2, moves2 = base2_high * scale, moves2_high * scale

        ratio_low = phasors[SWAP_SET][low] / phasors[0][low]
        ratio_high = phasors[0][high] / phasors[SWAP_SET][high]
        ratio_check[output] = abs(ratio_low / ratio_high - 1)

        # one ideal unit of path 1's I output, so that weights read in units
        if output == OUTPUTS[0]:
            unit = base1 / UNITS
        for path, base, path_move in ((1, base1, moves1), (2, base2, moves2)):
            moves[(output, path)] = path_move / unit
            weights[(output, path)] = path_weights(base / unit, path_move / unit)
    return CornerFit(weights, moves, ratio_check)


def ideal_fit():
    """Ideal weights in the CornerFit form, with Q leading I by a quarter turn as at the output."""
    ideal = np.array([path_weight(code) for code in range(CODES)])
    weights = {("i", 1): ideal, ("i", 2): ideal, ("q", 1): 1j * ideal, ("q", 2): 1j * ideal}
    moves = {}
    for key, values in weights.items():
        move = np.zeros((len(SEGMENTS), 4), dtype=complex)
        for index in range(len(SEGMENTS)):
            for quadrant in range(4):
                move[index, quadrant] = values[quadrant << (2 * index)] - values[0]
        moves[key] = move
    return CornerFit(weights, moves, {output: 0.0 for output in OUTPUTS})


def find_runs(folder, corner):
    """weight_fit.dat of each code set of a corner, laid out as sweeps/weight_fit.sh writes them."""
    runs = {}
    for code_set in range(CODE_SETS):
        found = sorted(Path(folder, f"{corner}_{code_set}").glob("**/weight_fit.dat"))
        if len(found) != 1:
            raise FitError(f"{corner} code set {code_set}: {len(found)} weight_fit.dat files "
                           f"under {folder}")
        runs[code_set] = found[0]
    return runs
