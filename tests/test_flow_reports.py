import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))

from flow_reports import ReportError, check_derate, figures, finish_slacks, main, route_violations  # noqa: E402

RULE = "=" * 74
DASH = "-" * 74


def section(title, body):
    return f"\n{RULE}\nfinish {title}\n{DASH}\n{body}\n"


def path(start, corner, slack):
    state = "MET" if slack >= 0 else "VIOLATED"
    return (f"Startpoint: {start}\nEndpoint: count[0]\nPath Group: strobe\nPath Type: max\n"
            f"Corner: {corner}\n\n   0.41 clock network delay\n"
            f"-----------------------------------------------------------------------------\n"
            f"{slack:31.2f}   slack ({state})\n\n")


def finish_report(setup_paths, hold_paths):
    return (section("report_worst_slack", "worst slack max 57.40")
            + section("report_checks -path_delay min", "".join(hold_paths))
            + section("report_checks -path_delay max", "".join(setup_paths))
            + section("report_checks -path_delay max reg to reg", path("count[0]", "slow", -9.0))
            + section("report_power", "Corner: slow\n\nCorner: fast\n"))


SETUP = [path("walk", "slow", 57.40), path("resetn", "fast", 80.12)]
HOLD = [path("resetn", "slow", 19.55), path("count[5]", "fast", 0.33)]


def test_worst_slack_over_corners_in_either_order():
    for setup, hold in ((SETUP, HOLD), (SETUP[::-1], HOLD[::-1])):
        slacks = finish_slacks(finish_report(setup, hold))
        assert slacks["setup"] == (57.40, "slow")
        assert slacks["hold"] == (0.33, "fast")


def test_violated_path_reads_negative():
    slacks = finish_slacks(finish_report(SETUP, [path("count[5]", "fast", -0.12), HOLD[0]]))
    assert slacks["hold"] == (-0.12, "fast")


@pytest.mark.parametrize("text", [
    "",
    finish_report(SETUP, []),
    finish_report(SETUP, HOLD).replace("report_checks -path_delay min", "report_checks"),
    finish_report(SETUP, HOLD).replace("Corner: fast\n", "Corner: typical\n"),
    finish_report(SETUP, HOLD).replace("0.33   slack (MET)", "nan   slack (MET)"),
    finish_report([p.replace("Corner: fast\n", "") for p in SETUP], HOLD),
    finish_report(SETUP, HOLD).replace("Corner: fast", "Corner: slow"),
])
def test_missing_or_garbled_finish_report_fails(text):
    with pytest.raises(ReportError):
        finish_slacks(text)


def route_log(*counts, done=True):
    lines = [f"[INFO DRT-0199]   Number of violations = {count}." for count in counts]
    if done:
        lines.append("[INFO DRT-0198] Complete detail routing.")
    return "\n".join(lines) + "\n"


def test_route_violations_are_the_last_iteration():
    assert route_violations(route_log(30, 12, 2, 0), "") == 0
    assert route_violations(route_log(30, 3), "violation type: Short\n") == 3


@pytest.mark.parametrize("log, drc", [
    (route_log(30, 0, done=False), ""),
    (route_log(done=True), ""),
    (route_log(30, 0), "violation type: Short\n"),
    (route_log(2, 4), ""),
])
def test_unfinished_or_inconsistent_route_fails(log, drc):
    with pytest.raises(ReportError):
        route_violations(log, drc)


def test_derate_must_reach_the_final_constraints():
    check_derate("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n")
    for text in ("", "set_timing_derate -early 0.9500\n",
                 "set_timing_derate -early 0.9000\nset_timing_derate -late 1.1000\n"):
        with pytest.raises(ReportError):
            check_derate(text)


def flow_tree(root, finish):
    tail = Path("sky130hd") / "walk_sequencer" / "base"
    for folder in ("reports", "logs", "results"):
        (root / folder / tail).mkdir(parents=True)
    (root / "reports" / tail / "6_finish.rpt").write_text(finish)
    (root / "reports" / tail / "5_route_drc.rpt").write_text("")
    (root / "logs" / tail / "5_2_route.log").write_text(route_log(12, 0))
    (root / "results" / tail / "6_final.sdc").write_text(
        "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n")
    return tail


def test_figures_printed_last(tmp_path, capsys):
    flow_tree(tmp_path, finish_report(SETUP, HOLD))
    assert main(["flow_reports.py", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-3:] == ["setup_slack_ns = 57.40", "hold_slack_ns = 0.33", "drc_violations = 0"]


def test_missing_report_fails(tmp_path, capsys):
    tail = flow_tree(tmp_path, finish_report(SETUP, HOLD))
    (tmp_path / "logs" / tail / "5_2_route.log").unlink()
    with pytest.raises(ReportError):
        figures(tmp_path)
    assert main(["flow_reports.py", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out
