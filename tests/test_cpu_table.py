import subprocess
import sys
from pathlib import Path

import pytest

TOOLS = Path(__file__).resolve().parents[1] / "tools"
sys.path.insert(0, str(TOOLS))

from cpu_table import LogError, main, place, runs, table  # noqa: E402

ROOT = Path("/ci/build/signoff")


def log(*entries):
    return "".join(f"{user} {system} {ROOT / folder}\n" for user, system, folder in entries)


def test_runs_add_user_and_system_and_mark_failures():
    text = log((120.0, 3.0, "baoweave/spec/walk/tt")) + "Command exited with non-zero status 1\n" + \
        log((60.5, 0.5, "baoweave/spec/gain/ss_cold"))
    found = runs(text)
    assert [(seconds, failed) for seconds, _, failed in found] == [(123.0, False), (61.0, True)]


def test_places_of_corners_samples_and_other_folders():
    assert place(ROOT / "baoweave/spec/psrr/ss_cold_sample_3/signal", ROOT) == ("baoweave psrr", "ss_cold samples")
    assert place(ROOT / "baoweave/spec/noise/ff_hot_temp_-20", ROOT) == ("baoweave noise", "ff_hot")
    assert place(ROOT / "baoweave/spec/gain/tt", ROOT) == ("baoweave gain", "tt")
    assert place(ROOT / "baoweave/faults/tia_walk_gate/x", ROOT) == ("baoweave faults", "other")
    assert place(Path("/elsewhere"), ROOT) == ("outside sign-off", "other")


def test_table_sums_in_minutes_and_puts_the_largest_first():
    entries = [(600, 0, "baoweave/spec/gain/tt"), (1200, 0, "baoweave/spec/walk/tt"),
               (1260, 0, "baoweave/spec/walk/ff_hot"), (300, 0, "baoweave/spec/psrr/ss_cold_sample_1/ripple"),
               (360, 0, "baoweave/spec/psrr/ss_cold_sample_2/ripple")]
    lines = table(runs(log(*entries)), ROOT)
    assert lines[1].startswith("baoweave walk") and lines[1].split()[-1] == "41.0"
    assert lines[2].startswith("baoweave psrr") and lines[2].split()[-1] == "11.0"
    assert lines[3].startswith("baoweave gain") and lines[3].split()[-1] == "10.0"
    assert lines[-1] == "ngspice runs: 5, 62.0 CPU minutes, 0 exited non-zero"
    swapped = [(600, 0, "baoweave/spec/walk/tt"), (1200, 0, "baoweave/spec/gain/tt")]
    assert table(runs(log(*swapped)), ROOT)[1].startswith("baoweave gain")


def test_garbled_or_empty_logs_fail(tmp_path):
    with pytest.raises(LogError):
        runs("12.0 build/relative/folder\n")
    with pytest.raises(LogError):
        runs(log((1, 0, "a")) + "Command exited with non-zero status 2\n")
    empty = tmp_path / "empty.log"
    empty.write_text("")
    assert main([str(empty), str(ROOT)]) == 1
    assert main([str(tmp_path / "absent.log"), str(ROOT)]) == 1
    assert main([str(empty)]) == 2


def test_the_wrapper_logs_a_run(tmp_path):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\necho ran \"$@\"\n")
    (fake / "ngspice").chmod(0o755)
    cpu_log = tmp_path / "cpu.log"
    env = {"PATH": f"{TOOLS / 'cpu'}:{fake}:/usr/bin:/bin", "NGSPICE_CPU_LOG": str(cpu_log)}
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=env, capture_output=True, text=True)
    assert done.returncode == 0 and done.stdout.strip() == "ran -b deck.sp"
    [(seconds, folder, failed)] = runs(cpu_log.read_text())
    assert folder == tmp_path and not failed and seconds >= 0
