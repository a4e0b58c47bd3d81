#!/usr/bin/env python3
"""sar_logic through the stock OpenROAD flow, then OpenSTA at the slow and fast Liberty on the routed result."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
DESIGN = "sar_logic"
PLATFORM = "ihp-sg13g2"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


def route_violations(route_log, drc_report):
    """Violations left by the detailed router, from its log and its DRC report."""
    counts = re.findall(r"Number of violations = (\d+)", route_log)
    if not counts:
        raise FlowError("detailed route log has no violation count")
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if drc_report.strip() and not listed:
        raise FlowError("DRC report has text but no violation in it")
    return max(int(counts[-1]), listed)


def sta_slacks(log):
    """Setup and hold worst slack in ns from one corner's OpenSTA log."""
    if not re.search(r"^sta finished$", log, re.MULTILINE):
        raise FlowError("OpenSTA did not finish")
    if re.search(r"^Error", log, re.MULTILINE):
        raise FlowError("OpenSTA reported an error")

    # The tree builder's dummy loads drive no net, so the SPEF has nothing for them.
    unannotated = re.search(r"^Found (\d+) unannotated drivers\.\n((?:\s+\S+\n)*)", log, re.MULTILINE)
    if not unannotated:
        raise FlowError("no parasitic annotation report")
    missing = [pin for pin in unannotated.group(2).split() if not re.match(r"clkload\d+/", pin)]
    if len(unannotated.group(2).split()) != int(unannotated.group(1)) or missing:
        raise FlowError(f"nets without parasitics: {' '.join(missing) or unannotated.group(1)}")

    setup_check = re.search(r"^check_setup begin\n(.*?)^check_setup end$", log, re.MULTILINE | re.DOTALL)
    if not setup_check:
        raise FlowError("no check_setup report")
    if setup_check.group(1).strip():
        raise FlowError(f"check_setup: {setup_check.group(1).strip().splitlines()[0]}")

    slacks = {}
    for check in ("setup", "hold"):
        match = re.search(rf"^{check} worst slack (.*)$", log, re.MULTILINE)
        if not match:
            raise FlowError(f"no {check} slack")
        if not re.fullmatch(r"-?\d+\.\d+", match.group(1).strip()):
            raise FlowError(f"unreadable {check} slack {match.group(1)}")
        slacks[check] = float(match.group(1))
    return slacks


def worst(corners):
    """The least setup and hold slack over the corners, and where each was found."""
    if not corners:
        raise FlowError("no corner timed")
    result = {}
    for check in ("setup", "hold"):
        corner = min(corners, key=lambda name: corners[name][check])
        result[check] = (corners[corner][check], corner)
    return result


def run(command, log, minutes, env=None):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=minutes * 60, env=env)
    except subprocess.TimeoutExpired as error:
        raise FlowError(f"{command[0]} timed out after {minutes} minutes") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed with exit {result.returncode}, see {log}")
    return result.stdout + result.stderr


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow", help="the flow's WORK_HOME")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--no-timing", action="store_true", help="route only, without OpenSTA at the two corners")
    args = parser.parse_args()
    work = args.work.resolve()

    try:
        for tool in ("make", "openroad") if args.no_timing else ("make", "openroad", "sta"):
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} is not installed")
        flow_home = Path(os.environ.get("FLOW_HOME", ""))
        library = Path(os.environ.get("PDK_ROOT", "")) / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "lib"
        if not (flow_home / "Makefile").is_file():
            raise FlowError("FLOW_HOME does not name the OpenROAD flow")

        # a fresh start, so that nothing of an earlier run is judged
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
             f"NUM_CORES={args.cores}", "finish"], work / "orfs.log", 30)

        results = work / "results" / PLATFORM / DESIGN / "base"
        reports = work / "reports" / PLATFORM / DESIGN / "base"
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        try:
            violations = route_violations((logs / "5_2_route.log").read_text(),
                                          (reports / "5_route_drc.rpt").read_text())
        except OSError as error:
            raise FlowError(f"missing route report: {error}") from error

        if args.no_timing:
            print(f"route_violations = {violations}")
            return 0

        corners = {}
        for corner, liberty in CORNERS.items():
            env = dict(os.environ, STA_LIBERTY=str(library / liberty), STA_NETLIST=str(results / "6_final.v"),
                       STA_SDC=str(FLOW / "sar_logic.sdc"), STA_SPEF=str(results / "6_final.spef"))
            for name in ("STA_LIBERTY", "STA_NETLIST", "STA_SPEF"):
                if not Path(env[name]).is_file():
                    raise FlowError(f"missing {env[name]}")
            log = run(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "sta.tcl")],
                      work / f"sta_{corner}.log", 5, env)
            corners[corner] = sta_slacks(log)
            print(f"{corner}: setup slack {corners[corner]['setup']:.3f} ns, hold slack {corners[corner]['hold']:.3f} ns")
        slacks = worst(corners)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"setup worst at {slacks['setup'][1]}, hold worst at {slacks['hold'][1]}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {slacks['setup'][0]:.4f}")
    print(f"hold_slack_ns = {slacks['hold'][0]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
