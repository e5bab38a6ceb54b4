"""Runs the cocotb checks of walk_sequencer on Icarus and prints their figures."""

import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
WORK = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sequencer") / "bench"


def run():
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    # the simulator's Python finds the checks and the model through this path
    sys.path[:0] = [str(Path(__file__).resolve().parent), str(ROOT)]

    summary = WORK / "summary.json"
    summary.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / "walk_sequencer.sv"], hdl_toplevel="walk_sequencer",
                 build_dir=WORK, always=True, timescale=("1ns", "1ps"),
                 log_file=WORK / "build.log")
    results = runner.test(test_module="walk_checks", hdl_toplevel="walk_sequencer", seed=1,
                          build_dir=WORK, extra_env={"SEQUENCER_SUMMARY": str(summary)},
                          log_file=WORK / "sim.log")
    tests, failed = get_results(Path(results))
    if tests != 1 or failed:
        raise RuntimeError(f"cocotb ran {tests} test(s), {failed} ended in error; see {WORK / 'sim.log'}")
    return json.loads(summary.read_text())


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    try:
        figures = run()
    except Exception as error:
        print(f"sequencer bench did not run: {error}", file=sys.stderr)
        return 1
    print(f"failures = {figures['failures']}")
    print(f"checks = {figures['checks']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
