"""Slack and route figures of the sequencer, read from the stock flow's own reports."""

import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
DERATE = {"early": 0.95, "late": 1.05}

SECTION = re.compile(r"^=+\n\S+ (?P<title>[^\n]+)\n-+\n", re.MULTILINE)
CORNER = re.compile(r"^Corner: (\S+)$", re.MULTILINE)
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)$", re.MULTILINE)
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."


class ReportError(Exception):
    pass


def sections(text):
    """Body of each titled section of an ORFS stage report, by title."""
    found = {}
    marks = list(SECTION.finditer(text))
    for index, mark in enumerate(marks):
        end = marks[index + 1].start() if index + 1 < len(marks) else len(text)
        found[mark.group("title").strip()] = text[mark.end():end]
    return found


def worst_path_slack(body, title):
    """Worst slack over the paths of one report_checks section, and the corner that gave it."""
    paths = re.split(r"^Startpoint: ", body, flags=re.MULTILINE)[1:]
    if not paths:
        raise ReportError(f"{title}: no timing path")
    worst = None
    for path in paths:
        corners = CORNER.findall(path)
        slacks = SLACK.findall(path)
        if len(corners) != 1 or len(slacks) != 1:
            raise ReportError(f"{title}: a path without exactly one corner and one slack")
        if corners[0] not in CORNERS:
            raise ReportError(f"{title}: path at unknown corner {corners[0]!r}")
        slack = float(slacks[0])
        if worst is None or slack < worst[0]:
            worst = (slack, corners[0])
    return worst


def finish_slacks(text):
    """Worst setup and hold slack from 6_finish.rpt, over every corner the flow timed."""
    found = sections(text)
    seen = set(CORNER.findall(text))
    missing = [corner for corner in CORNERS if corner not in seen]
    if missing:
        raise ReportError(f"finish report never names corner {', '.join(missing)}")
    result = {}
    for kind, title in (("setup", "report_checks -path_delay max"),
                        ("hold", "report_checks -path_delay min")):
        if title not in found:
            raise ReportError(f"finish report has no section {title!r}")
        result[kind] = worst_path_slack(found[title], title)
    return result


def route_violations(log_text, drc_text):
    """Violations left by the last detailed-route iteration, checked against the DRC report."""
    if ROUTE_DONE not in log_text:
        raise ReportError("route log does not say that detailed routing completed")
    counts = VIOLATIONS.findall(log_text)
    if not counts:
        raise ReportError("route log gives no violation count")
    count = int(counts[-1])
    if (count == 0) != (drc_text.strip() == ""):
        raise ReportError(f"route log counts {count} violations and the DRC report disagrees")
    return count


def check_derate(sdc_text):
    """The derate must survive into the final constraints, or the slacks are not derated."""
    for side, factor in DERATE.items():
        pattern = rf"^set_timing_derate -{side} {factor:.4f}$"
        if not re.search(pattern, sdc_text, re.MULTILINE):
            raise ReportError(f"final SDC has no {side} derate of {factor}")


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def figures(work, design="walk_sequencer", platform="sky130hd", variant="base"):
    tail = Path(platform) / design / variant
    reports = Path(work) / "reports" / tail
    logs = Path(work) / "logs" / tail
    results = Path(work) / "results" / tail

    check_derate(read(results / "6_final.sdc"))
    slacks = finish_slacks(read(reports / "6_finish.rpt"))
    violations = route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
    return slacks, violations


def main(argv):
    if len(argv) != 2:
        print("usage: flow_reports.py FLOW_WORK_HOME", file=sys.stderr)
        return 2
    try:
        slacks, violations = figures(argv[1])
    except ReportError as error:
        print(f"flow reports: {error}", file=sys.stderr)
        return 1

    (setup, setup_corner), (hold, hold_corner) = slacks["setup"], slacks["hold"]
    print(f"worst setup path at the {setup_corner} corner, worst hold path at the {hold_corner} corner")
    print(f"setup_slack_ns = {setup:.2f}")
    print(f"hold_slack_ns = {hold:.2f}")
    print(f"drc_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
