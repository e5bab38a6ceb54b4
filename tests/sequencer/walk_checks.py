"""cocotb checks of walk_sequencer against the slice-walk model."""

import json
import os
import random

import cocotb
from cocotb.triggers import Timer

from baoweave_model.sequence import STEPS, expected

STROBE_NS = 100
SEED = 20261219


class Tester:
    """Drives the pins as a tester would, keeps its own strobe count and compares every output."""

    def __init__(self, dut):
        self.dut = dut
        self.random = random.Random(SEED)
        self.walk = 0
        self.resetn = 0
        self.strobes = 0
        self.pins = dict(p1_q=0, p2_q=0, p1_park=0, p2_park=0)
        self.checks = 0
        self.failures = 0

    def drive(self):
        self.dut.walk.value = self.walk
        self.dut.resetn.value = self.resetn
        for name, value in self.pins.items():
            getattr(self.dut, name).value = value

    async def settle(self):
        await Timer(STROBE_NS // 4, unit="ns")

    async def set(self, **levels):
        for name, value in levels.items():
            if name in self.pins:
                self.pins[name] = value
            else:
                setattr(self, name, value)
        if not (self.walk and self.resetn):
            self.strobes = 0
        self.drive()
        await self.settle()

    async def scramble_pins(self):
        await self.set(p1_q=self.random.randrange(256), p2_q=self.random.randrange(256),
                       p1_park=self.random.randrange(16), p2_park=self.random.randrange(16))

    async def strobe(self, count=1):
        for _ in range(count):
            self.dut.strobe.value = 1
            if self.walk and self.resetn:
                self.strobes += 1
            await Timer(STROBE_NS // 2, unit="ns")
            self.dut.strobe.value = 0
            await Timer(STROBE_NS // 2, unit="ns")

    def read(self):
        values = {}
        for name in ("r1_q", "r2_q", "r1_park", "r2_park", "walk_tia"):
            bits = str(getattr(self.dut, name).value)
            values[name] = int(bits, 2) if set(bits) <= {"0", "1"} else bits
        return values

    def check(self, label):
        want = vars(expected(self.walk, self.strobes, **self.pins))
        got = self.read()
        self.checks += 1
        if got != want:
            self.failures += 1
            wrong = ", ".join(f"{name} {got[name]} (want {want[name]})"
                              for name in want if got[name] != want[name])
            self.dut._log.error("%s, walk %d, %d strobes: %s", label, self.walk, self.strobes, wrong)


@cocotb.test()
async def slice_walk(dut):
    tester = Tester(dut)
    dut.strobe.value = 0
    tester.drive()
    await tester.settle()

    # normal mode out of reset
    await tester.set(resetn=1)
    for _ in range(3):
        await tester.scramble_pins()
        tester.check("pins through in normal mode")

    # idle, then every step and DONE
    await tester.set(walk=1)
    tester.check("idle before the first strobe")
    for _ in range(STEPS):
        await tester.scramble_pins()
        await tester.strobe()
        tester.check(f"step {tester.strobes - 1}")
    for count in (1, 1, 6):
        await tester.strobe(count)
        tester.check("done")

    # reset in mid-sequence, with a strobe while it is held
    await tester.set(walk=0)
    await tester.set(walk=1)
    await tester.strobe(11)
    tester.check("step 10 before reset")
    await tester.set(resetn=0)
    tester.check("reset in mid-sequence")
    await tester.strobe()
    tester.check("strobe during reset")
    await tester.set(resetn=1)
    tester.check("idle after reset")
    await tester.strobe()
    tester.check("step 0 after reset")

    # leaving walk mode in mid-sequence
    await tester.strobe(20)
    tester.check("step 20 before leaving walk mode")
    await tester.set(walk=0)
    for _ in range(2):
        await tester.scramble_pins()
        tester.check("pins through after walk mode")
    await tester.strobe(3)
    tester.check("strobes out of walk mode")

    # re-entering walk mode
    await tester.set(walk=1)
    tester.check("idle on re-entry")
    for _ in range(4):
        await tester.strobe()
        tester.check(f"step {tester.strobes - 1} after re-entry")

    with open(os.environ["SEQUENCER_SUMMARY"], "w") as summary:
        json.dump({"failures": tester.failures, "checks": tester.checks}, summary)
