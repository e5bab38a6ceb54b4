"""Vector-modulator constellation and the exhaustive notch code search."""

import math

import numpy as np

SEGMENTS = (1, 2, 4, 8)
QUADRANTS = ("I+", "Q+", "I-", "Q-")
CODES = 256

# Inscribed circle of the 16 by 16 grid, which keeps the wanted beam within 3 dB of the corner gain
MIN_MAGNITUDE = 10.6


def quadrants(code):
    """Quadrant of each segment, segment 1 in bits 1:0 up to segment 8 in bits 7:6."""
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} is outside 0 to {CODES - 1}")
    return tuple((code >> (2 * index)) & 3 for index in range(len(SEGMENTS)))


def path_weight(code):
    """Complex weight of one path: segment s in quadrant q adds s exp(-j q pi/2)."""
    return sum(size * np.exp(-0.5j * math.pi * quadrant)
               for size, quadrant in zip(SEGMENTS, quadrants(code)))


def all_weights():
    return np.array([path_weight(code) for code in range(CODES)])


def parse_angle(value):
    """Inter-element phase in degrees, rf2 lagging rf1; -180 < phase <= 180."""
    try:
        angle = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"phase {value!r} is not a number of degrees") from None
    if not math.isfinite(angle) or not -180.0 < angle <= 180.0:
        raise ValueError(f"phase {value!r} is outside -180 to 180 degrees")
    return angle


def notch_depth_db(w1, w2, phase_deg):
    """Depth of the pair (w1, w2) against both paths at w1, for the same tone."""
    rotation = np.exp(-1j * math.radians(phase_deg))
    reference = abs(w1 * (1 + rotation))
    residual = abs(w1 + w2 * rotation)
    return 20 * math.log10(reference / residual) if residual > 0 else math.inf


def notch_search(phase_deg, weights=None, min_magnitude=MIN_MAGNITUDE):
    """Best code pair over all 65,536, both weights on or outside min_magnitude.

    weights can carry fitted (non-ideal) path weights, one row per path. Ties keep the lowest
    (code1, code2), so the result does not depend on floating-point order.
    """
    phase_deg = parse_angle(phase_deg)
    if weights is None:
        weights = np.vstack([all_weights(), all_weights()])
    w1, w2 = np.asarray(weights[0]), np.asarray(weights[1])
    rotation = np.exp(-1j * math.radians(phase_deg))

    residual = np.abs(w1[:, None] + w2[None, :] * rotation) / np.abs(w1)[:, None]
    allowed = (np.abs(w1) >= min_magnitude)[:, None] & (np.abs(w2) >= min_magnitude)[None, :]
    if not allowed.any():
        raise ValueError(f"no code reaches a magnitude of {min_magnitude}")
    residual = np.where(allowed, residual, np.inf)

    best = residual.min()
    ties = np.argwhere(residual <= best * (1 + 1e-9))
    code1, code2 = (int(index) for index in ties[0])
    return code1, code2, notch_depth_db(w1[code1], w2[code2], phase_deg)


def depth_table(w1, w2, phase_deg):
    """Depth in dB of every pair (code1, code2), against both paths at code1.

    With fitted weights path 2 at code1 is not path 1's twin, so the reference takes w2[code1].
    """
    rotation = np.exp(-1j * math.radians(parse_angle(phase_deg)))
    w1, w2 = np.asarray(w1), np.asarray(w2)
    reference = np.abs(w1 + w2 * rotation)[:, None]
    residual = np.abs(w1[:, None] + w2[None, :] * rotation)
    with np.errstate(divide="ignore"):
        return 20 * np.log10(reference / residual)


def minimax_search(tables, phase_deg, min_magnitude=MIN_MAGNITUDE):
    """The pair whose shallowest table is deepest, over (w1, w2) tables of every corner and output.

    Both codes must reach min_magnitude on the ideal grid. Ties keep the lowest (code1, code2).
    Returns code1, code2 and the depth of that pair in each table.
    """
    if not tables:
        raise ValueError("the search needs at least one table of weights")
    depths = [depth_table(w1, w2, phase_deg) for w1, w2 in tables]
    worst = np.minimum.reduce(depths)
    ideal = np.abs(all_weights())
    allowed = (ideal >= min_magnitude)[:, None] & (ideal >= min_magnitude)[None, :]
    worst = np.where(allowed, worst, -np.inf)
    best = worst.max()
    ties = np.argwhere(worst >= best - 1e-9)
    code1, code2 = (int(index) for index in ties[0])
    return code1, code2, [float(table[code1, code2]) for table in depths]
