"""CPU minutes of every ngspice run of a sign-off, by bench and corner, from tools/cpu/ngspice's log.

usage: python3 tools/cpu_table.py LOG SIGNOFF_DIR
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

LINE = re.compile(r"^(\d+(?:\.\d+)?) (\d+(?:\.\d+)?) (/.*)$")
EXIT = re.compile(r"^Command (exited with non-zero status \d+|terminated by signal \d+)$")
CORNERS = ("tt", "ss_cold", "ff_hot")


class LogError(Exception):
    pass


def runs(text):
    """(cpu seconds, folder, failed) of each run in the log."""
    found, failed = [], False
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if EXIT.match(line):
            failed = True
            continue
        match = LINE.match(line)
        if not match:
            raise LogError(f"line {number} is not 'user system folder': {line!r}")
        found.append((float(match.group(1)) + float(match.group(2)), Path(match.group(3)), failed))
        failed = False
    if failed:
        raise LogError("the log ends on an exit status without its run")
    return found


def place(folder, root):
    """(group, column) of a run folder below a signoff output folder: the bench and its corner
    under spec/, else the first folder below the configuration's output."""
    try:
        parts = folder.relative_to(root).parts
    except ValueError:
        return "outside sign-off", "other"
    if len(parts) >= 4 and parts[1] == "spec":
        bench, where = parts[2], parts[3]
        corner = next((name for name in CORNERS if where == name or where.startswith(name + "_")), "other")
        column = f"{corner} samples" if "_sample_" in where else corner
        return f"{parts[0]} {bench}", column
    return f"{parts[0]} {parts[1] if len(parts) > 1 else ''}".strip(), "other"


def table(found, root):
    """Lines of the table in CPU minutes, most expensive group first, and the total."""
    minutes = defaultdict(lambda: defaultdict(float))
    counts = defaultdict(int)
    failures = 0
    for seconds, folder, failed in found:
        group, column = place(folder, root)
        minutes[group][column] += seconds / 60
        counts[group] += 1
        failures += failed
    columns = [name for corner in CORNERS for name in (corner, f"{corner} samples")] + ["other"]
    columns = [name for name in columns if any(name in row for row in minutes.values())]
    head = f"{'bench':28s} {'runs':>5s} " + " ".join(f"{name:>16s}" for name in columns) + f" {'total':>8s}"
    lines = [head]
    for group in sorted(minutes, key=lambda name: -sum(minutes[name].values())):
        row = minutes[group]
        cells = " ".join(f"{row[name]:16.1f}" if name in row else f"{'':16s}" for name in columns)
        lines.append(f"{group:28s} {counts[group]:5d} {cells} {sum(row.values()):8.1f}")
    total = sum(sum(row.values()) for row in minutes.values())
    lines.append(f"ngspice runs: {len(found)}, {total:.1f} CPU minutes, {failures} exited non-zero")
    return lines


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    log, root = Path(argv[0]), Path(argv[1]).resolve()
    try:
        found = runs(log.read_text())
    except OSError as error:
        print(f"error: cannot read {log}: {error.strerror}", file=sys.stderr)
        return 1
    except LogError as error:
        print(f"error: {log}: {error}", file=sys.stderr)
        return 1
    if not found:
        print(f"error: {log} holds no ngspice run", file=sys.stderr)
        return 1
    print("\n".join(table(found, root)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
