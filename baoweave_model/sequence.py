"""Slice-walk sequence: the router codes that the sequencer must give after a number of strobes."""

from dataclasses import dataclass

PATHS = (1, 2)
SEGMENTS = (1, 2, 4, 8)
QUADRANTS = ("I+", "Q+", "I-", "Q-")
STEPS = len(PATHS) * len(QUADRANTS) * len(SEGMENTS)

ALL_PARKED = (1 << len(SEGMENTS)) - 1
CODE_LIMIT = 1 << (2 * len(SEGMENTS))


@dataclass(frozen=True)
class Routers:
    r1_q: int
    r2_q: int
    r1_park: int
    r2_park: int
    walk_tia: int


@dataclass(frozen=True)
class Step:
    path: int
    quadrant: int
    segment: int

    @property
    def units(self):
        return SEGMENTS[self.segment]


def decode(step):
    """Step number {path, quadrant, segment}, so path 1's four segments of a quadrant follow each other."""
    if isinstance(step, bool) or not isinstance(step, int) or not 0 <= step < STEPS:
        raise ValueError(f"step {step!r} is outside 0 to {STEPS - 1}")
    return Step(path=PATHS[step >> 4], quadrant=(step >> 2) & 3, segment=step & 3)


def step_number(path, quadrant, segment):
    if path not in PATHS or quadrant not in range(4) or segment not in range(len(SEGMENTS)):
        raise ValueError(f"no step for path {path!r}, quadrant {quadrant!r}, segment {segment!r}")
    return (PATHS.index(path) << 4) | (quadrant << 2) | segment


def _check_bits(name, value, limit):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < limit:
        raise ValueError(f"{name} {value!r} is outside 0 to {limit - 1}")


def expected(walk, strobes, p1_q=0, p2_q=0, p1_park=0, p2_park=0):
    """Outputs with the given pins, after `strobes` rising edges since walk and resetn were last both high.

    Out of walk mode the pins pass through. In walk mode every segment of both paths is parked with
    code 0, except during steps 0 to 31 (strobes 1 to 32), where the step's segment is released
    with the step's quadrant. Strobes past the last step leave everything parked.
    """
    _check_bits("walk", walk, 2)
    _check_bits("p1_q", p1_q, CODE_LIMIT)
    _check_bits("p2_q", p2_q, CODE_LIMIT)
    _check_bits("p1_park", p1_park, ALL_PARKED + 1)
    _check_bits("p2_park", p2_park, ALL_PARKED + 1)
    if isinstance(strobes, bool) or not isinstance(strobes, int) or strobes < 0:
        raise ValueError(f"strobe count {strobes!r} must be a whole number, 0 or more")

    if not walk:
        return Routers(p1_q, p2_q, p1_park, p2_park, walk_tia=0)

    codes = {path: 0 for path in PATHS}
    parks = {path: ALL_PARKED for path in PATHS}
    if 1 <= strobes <= STEPS:
        step = decode(strobes - 1)
        codes[step.path] = step.quadrant << (2 * step.segment)
        parks[step.path] = ALL_PARKED & ~(1 << step.segment)
    return Routers(codes[1], codes[2], parks[1], parks[2], walk_tia=1)
