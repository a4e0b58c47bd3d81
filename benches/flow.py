#!/usr/bin/env python3
"""flow: the controller through the stock OpenROAD flow, timed at the slow and fast Liberty."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import selsar_run as sr

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ("route_violations", "setup_slack_ns", "hold_slack_ns")


class ResultError(Exception):
    pass


def read_figures(text):
    """The flow script's figures, each printed exactly once as a number."""
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (.*)$", text, re.MULTILINE)
        if len(found) != 1:
            raise ResultError(f"{name} printed {len(found)} times")
        try:
            figures[name] = float(found[0])
        except ValueError as error:
            raise ResultError(f"unreadable {name}: {found[0]}") from error
        if not math.isfinite(figures[name]):
            raise ResultError(f"{name} is {found[0]}")
    if figures["route_violations"] != int(figures["route_violations"]) or figures["route_violations"] < 0:
        raise ResultError(f"route_violations is not a count: {figures['route_violations']}")
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow_bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(ROOT / "flow" / "orfs_run.py"), "--work", str(folder / "orfs")]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=40 * 60)
    except subprocess.TimeoutExpired:
        print("flow: the flow script timed out", file=sys.stderr)
        return 1
    (folder / "flow.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        print(f"flow: the flow script failed: {result.stderr.strip()}", file=sys.stderr)
        return 1
    try:
        figures = read_figures(result.stdout)
    except ResultError as error:
        print(result.stdout, end="")
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for line in result.stdout.splitlines():
        if not line.startswith(FIGURES):
            print(line)
    print(f"route_violations = {int(figures['route_violations'])}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(sr.run_main(main))
