"""Self-checking cocotb bench of sar_logic, with the comparator answered by the converter model."""
import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

import model

PERIOD_PS = 357142
LSB = 0.5 / 1024
CYCLES = 14
TOP_CODE = 1023

# Every code of the ramp is converted at the middle of its step.
RAMP = [0.2 + (code + 0.5) * LSB for code in range(TOP_CODE + 1)]

OVER_RANGE = [(0.0, 0), (0.2 - LSB / 4, 0), (0.7, TOP_CODE), (0.75, TOP_CODE)]

# inputs of the conversions that follow each aborted one, both halves
RESTART = [0.2 + 0.0357 * position for position in range(CYCLES)]


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.die = model.ideal_die()
        self.groups = {}
        self.messages = []
        self.vin = 0.45
        self.held = None
        self.start = 0
        self.position = 0
        self.cycle = 0
        self.last_sample = 0
        self.last_done_cycle = None
        self.published = 0
        self.group = "reset"
        self.expected = None
        self.codes_seen = set()

    def check(self, group, passed, message):
        counts = self.groups.setdefault(group, {"checks": 0, "failures": 0})
        counts["checks"] += 1
        if not passed:
            counts["failures"] += 1
            if len(self.messages) < 50:
                self.messages.append(f"cycle {self.cycle}: {group}: {message}")

    def outputs(self):
        values = {}
        for name in ("sample", "refsel", "dac", "d", "done"):
            signal = getattr(self.dut, name).value
            if not signal.is_resolvable:
                self.check("resolved", False, f"{name} is {signal}")
                return None
            values[name] = int(signal)
        self.check("resolved", True, "")
        return values

    async def step(self, start, vin=None):
        """One cycle. Inputs change at the falling edge, half a cycle before the edge that reads them."""
        self.start = start
        self.dut.start.value = start
        if vin is not None:
            self.vin = vin
        await RisingEdge(self.dut.clk)
        await FallingEdge(self.dut.clk)
        self.cycle += 1

        state = self.outputs()
        if state is None:
            self.dut.comp.value = 0
            return
        self.monitor(state)

        if self.last_sample and not state["sample"]:
            self.held = self.vin
        self.last_sample = state["sample"]
        top = self.vin if state["sample"] or self.held is None else self.held
        self.dut.comp.value = self.die.decide(top, state["refsel"], state["dac"])

    def monitor(self, state):
        if not self.start:
            self.position = 0
            idle = (state["sample"], state["dac"], state["refsel"], state["d"], state["done"]) == (0, 0, 1, 0, 0)
            self.check("idle", idle, f"START low but outputs are {state}")
            self.published = 0
            self.last_done_cycle = None
            return

        self.position = self.position % CYCLES + 1
        done = bool(state["done"])
        self.check("done", done == (self.position == CYCLES), f"DONE {int(done)} in cycle {self.position}")

        if self.position <= 3:
            tracking = (state["sample"], state["dac"], state["refsel"]) == (1, 0, 1)
            self.check("tracking", tracking, f"cycle {self.position} of tracking with {state}")
        else:
            self.check("hold", state["sample"] == 0, f"SAMPLE high in cycle {self.position}")

        if not done:
            self.check("held_code", state["d"] == self.published, f"D moved to {state['d']} without DONE")
            return

        if self.last_done_cycle is not None:
            gap = self.cycle - self.last_done_cycle
            self.check("spacing", gap == CYCLES, f"DONE {gap} cycles after the previous one")
        self.last_done_cycle = self.cycle
        self.published = state["d"]

        expected = self.expected if self.expected is not None else self.die.convert(self.held)
        self.check(self.group, state["d"] == expected, f"VIN {self.held:.6f} V gave {state['d']}, expected {expected}")
        if self.group == "ramp":
            self.codes_seen.add(state["d"])

    async def conversions(self, inputs, group, expected=None):
        self.group = group
        for number, vin in enumerate(inputs):
            self.expected = None if expected is None else expected[number]
            for position in range(CYCLES):
                await self.step(1, vin if position == 0 else None)
        self.expected = None

    async def idle(self, cycles, group="idle"):
        self.group = group
        for cycle in range(cycles):
            # the comparator's answer flips during the idle, which the logic must ignore
            await self.step(0, 0.3 if cycle % 2 else 0.6)

    def result(self):
        return {"groups": self.groups, "messages": self.messages}


@cocotb.test()
async def sar_logic_bench(dut):
    bench = Bench(dut)
    dut.start.value = 0
    dut.comp.value = 0
    Clock(dut.clk, PERIOD_PS, unit="ps").start(start_high=False)

    await bench.idle(4)

    # ramp over both halves, back to back
    await bench.conversions(RAMP, "ramp")
    bench.check("ramp_codes", len(bench.codes_seen) == TOP_CODE + 1,
                f"{TOP_CODE + 1 - len(bench.codes_seen)} codes never seen")

    await bench.conversions([vin for vin, _ in OVER_RANGE], "over_range", [code for _, code in OVER_RANGE])

    # START falls after each cycle of a conversion in turn, then the converter restarts
    for stop in range(1, CYCLES + 1):
        bench.group = "aborted"
        await bench.step(1, RAMP[100 + 60 * stop])
        for _ in range(stop - 1):
            await bench.step(1)
        await bench.idle(3)
        await bench.conversions([RESTART[stop - 1]], "restart")

    await bench.idle(20)

    path = os.environ.get("LOGIC_RESULT", "logic_result.json")
    with open(path, "w") as handle:
        json.dump(bench.result(), handle, indent=1)

    failures = sum(counts["failures"] for counts in bench.groups.values())
    assert failures == 0, "\n".join(bench.messages)
