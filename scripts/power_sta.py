#!/usr/bin/env python3
"""The controller's power from OpenSTA, against the logic figure of the power bench."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import power  # noqa: E402
import selsar_run as sr  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
LIBERTY = KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_MODELS = [KIT / "verilog" / "sg13g2_stdcell.v", KIT / "verilog" / "sg13g2_udp.v"]
# inputs settle this long before each rising edge of the testbench clock
SETUP = 20e-9


class CrossCheckError(Exception):
    pass


def clock_vectors(waves, vdd):
    """(edge time, start, comp) at each rising edge of the recorded clock."""
    time = waves["time"]
    edges = sr.convert_post.rising_edges(time, waves[power.LOGIC_INPUTS["clk_i"]], vdd / 2)
    if len(edges) < 2:
        raise CrossCheckError("the recorded clock has no edges")
    start = np.interp(edges, time, waves[power.LOGIC_INPUTS["start"]]) > vdd / 2
    comp = np.interp(edges, time, waves[power.LOGIC_INPUTS["comp"]]) > vdd / 2
    return [(float(edge), int(high_start), int(high_comp)) for edge, high_start, high_comp in zip(edges, start, comp)]


def testbench(vectors, period, window):
    """A Verilog testbench that replays the vectors and dumps the window only."""
    events = []
    for edge, start, comp in vectors:
        events += [(edge - SETUP, f"start = {start}; comp = {comp};"), (edge, "clk = 1;"),
                   (edge + period / 2, "clk = 0;")]
    events += [(window[0], "$dumpvars(0, dut);"), (window[1], "$finish;")]
    if not vectors[0][0] - SETUP < window[0] < window[1] <= vectors[-1][0] + period / 2:
        raise CrossCheckError("the window lies outside the recorded clock")
    # stable sort, so that the dump starts after the events at the same instant
    events.sort(key=lambda event: event[0])
    lines = ["`timescale 1ns/1ps", "module power_tb;", "  reg clk = 0, start = 0, comp = 0;",
             "  wire sample, refsel, done;", "  wire [8:0] dac;", "  wire [9:0] d;",
             "  sar_logic dut (.clk(clk), .start(start), .comp(comp), .sample(sample), .refsel(refsel),",
             "                 .dac(dac), .d(d), .done(done));",
             '  always @(negedge clk) if (done === 1) $display("code %0d", d);', "  initial begin",
             '    $dumpfile("power.vcd");']
    now = 0.0
    for at, statement in events:
        lines.append(f"    #{(at - now) * 1e9:.3f} {statement}")
        now = at
    lines += ["  end", "endmodule"]
    return "\n".join(lines) + "\n"


def group_power(report, group="Total"):
    """One group's total in an OpenSTA report_power, in W."""
    match = re.search(rf"^{group}\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", report, re.MULTILINE)
    if not match:
        raise CrossCheckError(f"report_power has no {group} line")
    try:
        return float(match.group(4))
    except ValueError as error:
        raise CrossCheckError(f"report_power {group} {match.group(4)!r} is not a number") from error


def bench_figures(log):
    """Logic figures and the averaging window that the power bench printed."""
    try:
        logic = sr.measured(log, "logic_uw")
    except sr.RunError as error:
        raise CrossCheckError(f"power bench log: {error}") from error
    gates = re.search(r"^gates alone: (\S+) uW", log, re.MULTILINE)
    window = re.search(r"^averaged over .*?, (\S+) us to (\S+) us", log, re.MULTILINE)
    if not gates or not window:
        raise CrossCheckError("power bench log lacks its gate figure or its window")
    return logic, float(gates.group(1)), (float(window.group(1)) * 1e-6, float(window.group(2)) * 1e-6)


def replayed_codes(log):
    """Codes that the replayed netlist published, in order."""
    if re.search(r"^code \S*[xXzZ]", log, re.MULTILINE):
        raise CrossCheckError("the replayed netlist published an unknown code")
    return [int(code) for code in re.findall(r"^code (\d+)$", log, re.MULTILINE)]


def run(command, folder, log, env=None, minutes=10):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=env, timeout=minutes * 60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CrossCheckError(f"{command[0]}: {error}") from error
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CrossCheckError(f"{command[0]} failed, see {folder / log}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", type=Path,
                        help="gate netlist in Verilog (default: the routed one in the bench's run folder)")
    parser.add_argument("--spef", type=Path, help="its parasitics (default: those in the bench's run folder)")
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "selsar" / "spec" / "power" / "tt",
                        help="run folder of the power bench")
    parser.add_argument("-o", "--out", type=Path, default=ROOT / "build" / "power_sta")
    args = parser.parse_args(argv)
    args.out = args.out.resolve()
    netlist = args.netlist or args.run / power.FLOW_RESULTS / "6_final.v"
    spef = args.spef or args.run / power.FLOW_RESULTS / "6_final.spef"

    try:
        for path in [args.run / "command.log", args.run / "logic_inputs.dat", args.run / "header.spice", LIBERTY,
                     *CELL_MODELS, netlist, spef]:
            if not path.is_file():
                raise CrossCheckError(f"{path} is missing")
        args.out.mkdir(parents=True, exist_ok=True)

        log = (args.run / "command.log").read_text()
        logic, gates, window = bench_figures(log)
        vdd = sr.header_vdd((args.run / "header.spice").read_text())
        waves = power.read_columns(args.run / "logic_inputs.dat", list(power.LOGIC_INPUTS.values()))
        (args.out / "power_tb.v").write_text(testbench(clock_vectors(waves, vdd), sr.PERIOD, window))

        run(["iverilog", "-gspecify", "-o", "power_tb.vvp", "power_tb.v", str(netlist.resolve()),
             *map(str, CELL_MODELS)], args.out, "iverilog.log")
        replayed = replayed_codes(run(["vvp", "-n", "power_tb.vvp"], args.out, "vvp.log"))
        converted = [int(code) for code in re.findall(r"^vin \S+ V: code (\d+)", log, re.MULTILINE)]
        if not converted or replayed != converted:
            raise CrossCheckError(f"the replayed netlist gave codes {replayed}, the power bench {converted}")
        env = dict(os.environ, LIBERTY=str(LIBERTY), NETLIST=str(netlist.resolve()), VCD="power.vcd",
                   SCOPE="power_tb/dut", PERIOD_NS=f"{sr.PERIOD * 1e9:.6f}",
                   SPEF=str(spef.resolve()))
        report = run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "scripts" / "power_sta.tcl")],
                     args.out, "sta.log", env=env)
        sta = group_power(report) * 1e6
        groups = {group: group_power(report, group) * 1e6 for group in ("Sequential", "Combinational", "Clock")}
    except (CrossCheckError, sr.RunError, OSError) as error:
        print(f"power_sta: {error}", file=sys.stderr)
        return 1

    print(f"netlist {netlist}, parasitics {spef}, activities from a VCD of the gate netlist "
          f"replaying the power bench's clock, START and comparator stream, {window[0] * 1e6:.3f} us to "
          f"{window[1] * 1e6:.3f} us")
    print("OpenSTA leaves out the clock net's own switching, because a port drives it; "
          "the bench counts it in the clock buffer's share")
    print("OpenSTA by group: " + ", ".join(f"{group.lower()} {value:.3f} uW" for group, value in groups.items()))
    print(f"sta_logic_uw = {sta:.3f}")
    print(f"bench_gates_uw = {gates:.3f}")
    print(f"bench_logic_uw = {logic:.3f}")
    print(f"sta_vs_bench_percent = {100 * (sta - logic) / logic:+.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
