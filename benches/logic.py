#!/usr/bin/env python3
"""logic: the controller's cocotb bench in Verilator and its Icarus reset test."""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import selsar_run as sr

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sar_logic.sv"
TB = ROOT / "tb"

# Checks that the bench makes by construction: the ramp's 1024 codes and their coverage,
# 4 over-range inputs, then START dropped after each of the 14 cycles in turn, each
# followed by 3 idle cycles and a restart. Only the abort after the 14th cycle publishes
# a code. Every cycle is checked as well.
CODES = 1024
CYCLES = 14
CONVERSIONS = CODES + 4 + CYCLES
ABORTED_CYCLES = sum(range(1, CYCLES + 1))
RUNNING_CYCLES = CONVERSIONS * CYCLES + ABORTED_CYCLES
IDLE_CYCLES = 4 + 3 * CYCLES + 20
TRACKING_CYCLES = 3 * CONVERSIONS + sum(min(stop, 3) for stop in range(1, CYCLES + 1))
EXPECTED = {
    "ramp": CODES,
    "ramp_codes": 1,
    "over_range": 4,
    "restart": CYCLES,
    "aborted": 1,
    "done": RUNNING_CYCLES,
    "spacing": CODES + 4 - 1,
    "tracking": TRACKING_CYCLES,
    "hold": RUNNING_CYCLES - TRACKING_CYCLES,
    "held_code": RUNNING_CYCLES - CONVERSIONS - 1,
    "idle": IDLE_CYCLES,
    "resolved": RUNNING_CYCLES + IDLE_CYCLES,
}


class ResultError(Exception):
    pass


def read_result(path):
    """Total checks and failures from the bench's result file, each group held to its count."""
    try:
        result = json.loads(Path(path).read_text())
        groups = result["groups"]
        counts = {name: (int(group["checks"]), int(group["failures"])) for name, group in groups.items()}
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise ResultError(f"unreadable result {path}: {error}") from error

    for name, least in EXPECTED.items():
        checks = counts.get(name, (0, 0))[0]
        if checks < least:
            raise ResultError(f"group {name} made {checks} checks, expected at least {least}")
    if any(checks < 0 or failures < 0 or failures > checks for checks, failures in counts.values()):
        raise ResultError(f"inconsistent counts in {path}")
    return sum(checks for checks, _ in counts.values()), sum(failures for _, failures in counts.values())


def read_reset(log):
    """Unknown outputs after the first edge; the outputs must have started unknown."""
    if not re.search(r"^reset check reached$", log, re.MULTILINE):
        raise ResultError("reset test did not reach its check")
    values = {}
    for name in ("unknown_before_edge", "unknown_outputs"):
        match = re.search(rf"^{name} = (\d+)$", log, re.MULTILINE)
        if not match:
            raise ResultError(f"reset test printed no {name}")
        values[name] = int(match.group(1))
    if values["unknown_before_edge"] != 22:
        raise ResultError(f"{values['unknown_before_edge']} of 22 outputs unknown before the edge, so registers did not start unknown")
    return values["unknown_outputs"]


def run(command, folder, minutes):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise ResultError(f"{command[0]} timed out") from error
    return result.returncode, result.stdout + result.stderr


def cocotb_bench(folder, rtl=RTL):
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise ResultError("cocotb is not installed") from error
    if shutil.which("verilator") is None:
        raise ResultError("verilator is not installed")
    build = folder / "verilator"
    shutil.rmtree(build, ignore_errors=True)
    result = folder / "logic_result.json"
    result.unlink(missing_ok=True)
    runner = get_runner("verilator")

    # The runner hands its own sys.path to the simulator as PYTHONPATH.
    sys.path[:0] = [str(ROOT), str(TB)]
    try:
        runner.build(sources=[rtl], hdl_toplevel="sar_logic", build_dir=build, timescale=("1ns", "1ps"),
                     log_file=folder / "verilator_build.log")
        runner.test(test_module="test_sar_logic", hdl_toplevel="sar_logic", build_dir=build, test_dir=folder,
                    seed=1, extra_env={"LOGIC_RESULT": str(result)},
                    log_file=folder / "cocotb.log")
    except (SystemExit, Exception) as error:
        # The test fails itself on any failed check, after it has written its result.
        if not result.is_file():
            raise ResultError(f"cocotb bench did not run: {error}") from error
    return read_result(result)


def reset_test(folder, rtl=RTL):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ResultError("iverilog is not installed")
    status, log = run(["iverilog", "-g2012", "-o", "reset.vvp", str(rtl), str(TB / "sar_logic_reset.sv")], folder, 2)
    if status != 0:
        raise ResultError(f"iverilog failed: {log.strip()}")
    status, log = run(["vvp", "-n", "reset.vvp"], folder, 2)
    (folder / "reset.log").write_text(log)
    if status != 0:
        raise ResultError(f"vvp failed with exit {status}")
    return read_reset(log)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        checks, failures = cocotb_bench(folder)
        unknown = reset_test(folder)
    except ResultError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    messages = json.loads((folder / "logic_result.json").read_text())["messages"]
    for message in messages:
        print(message)
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(sr.run_main(main))
