"""Summary of a row's mismatch samples from a signoff values.csv: every sample, the worst a corner.

usage: python3 -m baoweave_bench.mismatch_record VALUES_CSV ROW LIMIT AIM SAMPLES
"""

import csv
import math
import re
import sys

from .tone import MeasureError

WHERE = re.compile(r"^(\w+) sample (\d+)$")


def samples_of(path, row):
    """{corner: {sample: value}} of a row's mismatch samples in a values.csv."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not lines or not {"row", "where", "value"} <= set(lines[0]):
        raise MeasureError(f"{path} has no row, where and value columns")
    found = {}
    for line in lines:
        if line["row"] != row:
            continue
        match = WHERE.match(line["where"] or "")
        if not match:
            continue
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            value = math.nan
        if not math.isfinite(value):
            raise MeasureError(f"{row} at {line['where']}: {line['value']!r} is not a number")
        corner, sample = match.group(1), int(match.group(2))
        if sample in found.setdefault(corner, {}):
            raise MeasureError(f"{row} has {corner} sample {sample} twice")
        found[corner][sample] = value
    if not found:
        raise MeasureError(f"{path} holds no mismatch sample of {row}")
    return found


def summary(found, limit, aim, count):
    """Lines of the record and whether every sample holds the limit with the expected count."""
    lines, holds = [], True
    for corner in sorted(found):
        values = found[corner]
        if sorted(values) != list(range(1, count + 1)):
            raise MeasureError(f"{corner} has samples {sorted(values)}, not 1 to {count}")
        worst = min(values, key=values.get)
        under = [sample for sample, value in values.items() if value < limit]
        holds = holds and not under
        lines.append(f"{corner}: " + ", ".join(f"{sample}: {values[sample]:.1f}" for sample in sorted(values)))
        lines.append(f"{corner}: worst {values[worst]:.1f} dB (sample {worst}), {len(under)} of {count} "
                     f"under {limit:g} dB, {'at or above' if values[worst] >= aim else 'under'} the "
                     f"{aim:g} dB aim by {abs(values[worst] - aim):.1f} dB")
    return lines, holds


def main(argv):
    try:
        path, row, limit, aim, count = argv
        lines, holds = summary(samples_of(path, row), float(limit), float(aim), int(count))
    except ValueError:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0 if holds else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
