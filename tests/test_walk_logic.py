import re
import subprocess
from pathlib import Path

import pytest

from baoweave_bench.command import resolved_receiver

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
PINS = ([f"p1_q{bit}" for bit in range(8)] + [f"p2_q{bit}" for bit in range(8)]
        + [f"p1_park{bit}" for bit in range(4)] + [f"p2_park{bit}" for bit in range(4)])
OUTPUTS = ([f"r1_q{bit}" for bit in range(8)] + [f"r2_q{bit}" for bit in range(8)]
           + [f"r1_park{bit}" for bit in range(4)] + [f"r2_park{bit}" for bit in range(4)])
FIELDS = {"r1_q": 8, "r2_q": 8, "r1_park": 4, "r2_park": 4}
STROBE_PERIOD = 20e-9
FIRST_STROBE = 110e-9


def word(value, name, width):
    return {f"{name}{bit}": (value >> bit) & 1 for bit in range(width)}


def deck(folder, pins):
    receiver = resolved_receiver((ROOT / "circuits" / "baoweave_rx.spice").read_text(), ROOT, folder)
    (folder / "baoweave_rx.spice").write_text(receiver)
    sources = [f"V{name} {name} 0 {VDD * level}" for name, level in pins.items()]
    checks = []
    # walk low until 50 ns, then walk high with strobes every 20 ns from 110 ns
    times = {"pass": 40e-9, "idle": 100e-9}
    times |= {f"step{step}": FIRST_STROBE + step * STROBE_PERIOD + 10e-9 for step in range(17)}
    for label, time in times.items():
        for name in (*OUTPUTS, "walk_tia"):
            checks.append(f"meas tran {label}_{name} find v({name}) at={time:.4g}")
    return "\n".join([
        "walk logic through d_cosim",
        f".param vdd={VDD}",
        ".include baoweave_rx.spice",
        *sources,
        f"VWALK walk 0 pwl(0 0 50n 0 50.1n {VDD})",
        f"VSTROBE strobe 0 pulse(0 {VDD} {FIRST_STROBE - 50e-12:.6g} 100p 100p 5n {STROBE_PERIOD:.6g})",
        f"VRESETN resetn 0 {VDD}",
        "XSEQ strobe resetn walk " + " ".join(PINS),
        "+ " + " ".join(OUTPUTS) + " walk_tia walk_logic",
        ".control", "set num_threads=1", "tran 100p 460n", *checks, ".endc", ".end", ""])


def run(tmp_path, pins):
    (tmp_path / "logic.sp").write_text(deck(tmp_path, pins))
    done = subprocess.run(["ngspice", "-b", "logic.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    values = {name.lower(): float(value) for name, value in re.findall(r"(?m)^(\w+)\s+=\s+(\S+)", done.stdout)}
    levels = {}
    for name, value in values.items():
        assert min(abs(value), abs(value - VDD)) < 0.01, f"{name} = {value} is no logic level"
        levels[name] = int(value > VDD / 2)
    return levels


def fields(levels, label):
    found = {name: sum(levels[f"{label}_{name}{bit}"] << bit for bit in range(width))
             for name, width in FIELDS.items()}
    return found | {"walk_tia": levels[f"{label}_walk_tia"]}


@pytest.mark.parametrize("codes", [(177, 54, 5, 10), (78, 201, 10, 5)])
def test_pins_pass_and_steps_follow_the_strobes(tmp_path, codes):
    pins = (word(codes[0], "p1_q", 8) | word(codes[1], "p2_q", 8)
            | word(codes[2], "p1_park", 4) | word(codes[3], "p2_park", 4))
    levels = run(tmp_path, pins)
    assert len(levels) == 19 * (len(OUTPUTS) + 1)
    assert fields(levels, "pass") == {"r1_q": codes[0], "r2_q": codes[1], "r1_park": codes[2],
                                      "r2_park": codes[3], "walk_tia": 0}
    assert fields(levels, "idle") == {"r1_q": 0, "r2_q": 0, "r1_park": 15, "r2_park": 15, "walk_tia": 1}
    for step in range(17):
        path, quadrant, segment = step >> 4, (step >> 2) & 3, step & 3
        expected = {"r1_q": 0, "r2_q": 0, "r1_park": 15, "r2_park": 15, "walk_tia": 1}
        expected[f"r{path + 1}_q"] = quadrant << (2 * segment)
        expected[f"r{path + 1}_park"] = 15 - (1 << segment)
        assert fields(levels, f"step{step}") == expected, f"step {step}"
