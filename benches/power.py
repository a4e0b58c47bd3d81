#!/usr/bin/env python3
"""power: pin power of the converter with its controller cosimulated, plus the routed controller as kit gates."""
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

import selsar_run as sr
from sim import NOMINAL_TRIM

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
KIT_CELLS = KIT / "spice" / "sg13g2_stdcell.spice"
KIT_LIBERTY = KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"

# routed controller, made by the stock flow in the bench's own folder
FLOW_RESULTS = Path("orfs/results/ihp-sg13g2/sar_logic/base")
FLOW_CORES = 1
FLOW_MINUTES = 40
LOGIC_PORTS = ["clk", "start", "comp", "sample", "refsel", *(f"dac{bit}" for bit in range(8, -1, -1)),
               *(f"d{bit}" for bit in range(9, -1, -1)), "done"]

# The first conversion follows the idle and is left out of every average.
INPUTS = [300, 800, 100]
MEASURED = len(INPUTS) - 1
CODE_TOLERANCE = 4
IBIAS_UA = 1.0

# gate run
GATE_MAX_STEP = 20e-9
# Each PWL point is a breakpoint. 20 mV ran the gates 1.6 times faster than 2 mV
# and moved their power by under 0.1%.
DRIVER_TOLERANCE = 20e-3
LOGIC_INPUTS = {"clk_i": "v(xdut.xcore.clk_i)", "start": "v(start)", "comp": "v(xdut.xcore.comp)"}
SUPPLIES = {"gates": "i(vlogic)", "drivers": "i(vdrive)", "drivers_unloaded": "i(vtwin)"}
GATE_CODES = ["v(lg_done)"] + [f"v(lg_d{bit})" for bit in range(9, -1, -1)]


def read_columns(path, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by vector name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise sr.RunError(f"cannot read {path}: {error}") from error
    missing = [name for name in ["time", *names] if name not in header]
    if missing:
        raise sr.RunError(f"{path} lacks {', '.join(missing)}")
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise sr.RunError(f"{path} holds no usable rows")
    time = data[:, header.index("time")]
    if np.any(np.diff(time) < 0):
        raise sr.RunError(f"{path}: time runs backwards")
    return {name: data[:, header.index(name)] for name in ["time", *names]}


def average(time, signal, start, stop):
    """Time average of a sampled signal over [start, stop], linear between samples."""
    if not (time[0] <= start < stop <= time[-1]):
        raise sr.RunError(f"window {start:.4g} s to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return float(np.trapezoid(values, points) / (stop - start))


def pin_power(waves, start, stop):
    """Average power in uW into the VDD, VREF and IBIAS pins."""
    time = waves["time"]
    # a source's current is positive from its plus node through it, so a supply's is negative
    supply = -waves["v(vdd)"] * waves["i(vdd)"]
    reference = -waves["v(vref)"] * waves["i(vref_src)"]
    bias = waves["v(ibias)"] * IBIAS_UA * 1e-6
    return {
        "vdd_uw": 1e6 * average(time, supply, start, stop),
        "vref_uw": 1e6 * average(time, reference, start, stop),
        "ibias_uw": 1e6 * average(time, bias, start, stop),
    }


def logic_power(waves, vdd, start, stop):
    """Average power in uW of the gates and of the input cells' extra load.

    The converter run counts the input cells with nothing on their outputs, so the
    unloaded copies are taken off the loaded ones and only the load the gates add
    is counted here.
    """
    parts = {name: -1e6 * vdd * average(waves["time"], waves[column], start, stop)
             for name, column in SUPPLIES.items()}
    parts["logic_uw"] = parts["gates"] + parts["drivers"] - parts["drivers_unloaded"]
    return parts


def total_power(parts):
    names = ("vdd_uw", "vref_uw", "ibias_uw", "logic_uw")
    missing = [name for name in names if not np.isfinite(parts.get(name, np.nan))]
    if missing:
        raise sr.RunError(f"no figure for {', '.join(missing)}")
    return sum(parts[name] for name in names)


def simplify(time, value, tolerance):
    """Indices of the points that keep a piecewise-linear copy within tolerance of every sample."""
    keep = np.zeros(len(time), dtype=bool)
    keep[[0, -1]] = True
    spans = [(0, len(time) - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        inner = np.arange(first + 1, last)
        line = np.interp(time[inner], time[[first, last]], value[[first, last]])
        worst = int(np.argmax(np.abs(value[inner] - line)))
        if abs(value[inner][worst] - line[worst]) > tolerance:
            split = int(inner[worst])
            keep[split] = True
            spans += [(first, split), (split, last)]
    return np.nonzero(keep)[0]


def driver_source(name, node, time, value, stop, tolerance=DRIVER_TOLERANCE):
    """A PWL source that replays a recorded node up to stop."""
    span = time <= stop
    if not np.any(~span):
        raise sr.RunError(f"{node}: record ends before {stop:.4g} s")
    # one point past stop, so the source holds its shape to the end of the run
    count = int(np.count_nonzero(span)) + 1
    time, value = time[:count], value[:count]
    kept = simplify(time, value, tolerance)
    points = []
    for index in kept:
        # ngspice warns of and drops a PWL point whose time does not increase
        stamp = f"{time[index]:.12e}"
        if not points or float(stamp) > float(points[-1].split()[0]):
            points.append(f"{stamp} {value[index]:.6f}")
    lines = [f"{name} {node} 0 pwl("]
    for row in range(0, len(points), 6):
        lines.append("+ " + " ".join(points[row:row + 6]))
    lines.append("+ )")
    return "\n".join(lines)


def gate_codes(waves, vdd, period):
    """Codes that the gates publish, read half a cycle after each DONE rise."""
    time = waves["time"]
    done = sr.convert_post.rising_edges(time, waves["v(lg_done)"], vdd / 2)
    codes = []
    for edge in done:
        at = edge + period / 2
        if at > time[-1]:
            break
        bits = [np.interp(at, time, waves[f"v(lg_d{bit})"]) > vdd / 2 for bit in range(9, -1, -1)]
        codes.append(int("".join("1" if bit else "0" for bit in bits), 2))
    return codes


def kit_subset(netlist_text, gates_text):
    """The kit's gate cells that the controller uses and the bench netlist does not hold."""
    have = set(re.findall(r"^\.subckt\s+(\S+)", netlist_text, re.MULTILINE | re.IGNORECASE))
    need = set(re.findall(r"^x\S*\s.*\s(sg13g2_\w+)\s*$", gates_text, re.MULTILINE)) - have
    chosen = {
        match.group(1): match.group(0)
        for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", KIT_CELLS.read_text(),
                                 re.MULTILINE | re.DOTALL)
        if match.group(1) in need
    }
    missing = need - set(chosen)
    if missing:
        raise sr.RunError(f"kit cells not found: {', '.join(sorted(missing))}")
    return "\n".join(chosen.values()) + "\n"


def converter_run(folder, header, netlist, values):
    log, rows = sr.conversions(folder, header, netlist, values, NOMINAL_TRIM, deck="power")
    for vin, code, ideal in rows:
        if abs(code - ideal) > CODE_TOLERANCE:
            raise sr.RunError(f"vin {vin:.6f} V gave code {code} for an ideal {ideal}")
    return rows


def routed_flow(folder):
    """Route the controller in the bench's folder; return the results folder and the flow's CPU seconds."""
    command = [sys.executable, str(sr.ROOT / "flow" / "orfs_run.py"), "--work", str(folder / "orfs"),
               "--cores", str(FLOW_CORES), "--no-timing"]
    with open(folder / "flow.log", "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, start_new_session=True)
    # wait4 rather than wait, for the CPU of the flow and of every tool it ran
    deadline = time.monotonic() + FLOW_MINUTES * 60
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            break
        if time.monotonic() > deadline:
            os.killpg(process.pid, signal.SIGKILL)
            os.wait4(process.pid, 0)
            process.returncode = -9
            raise sr.RunError(f"the flow ran past {FLOW_MINUTES} minutes")
        time.sleep(1)
    process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode != 0:
        raise sr.RunError(f"the flow failed with exit {process.returncode}, see {folder / 'flow.log'}")
    results = folder / FLOW_RESULTS
    for name in ("6_final.v", "6_final.def", "6_final.spef"):
        if not (results / name).is_file():
            raise sr.RunError(f"the flow left no {name}")
    return results, usage.ru_utime + usage.ru_stime


def tool(command, folder, log, minutes=5):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise sr.RunError(f"{Path(command[0]).name}: {error}") from error
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise sr.RunError(f"{Path(command[0]).name} failed: {(result.stderr.strip() or result.stdout.strip())[-300:]}")


def routed_gates(folder, results, top="sar_logic", ports=LOGIC_PORTS):
    """The routed netlist as a subcircuit, with the layout's own cells and its wire capacitance."""
    # Yosys cannot parse the specify blocks of the kit's Verilog, so the cells come from the Liberty.
    tool(["yosys", "-q", "-p", f"read_liberty -lib {KIT_LIBERTY}; read_verilog {results / '6_final.v'}; "
          f"hierarchy -check -top {top}; write_json {top}_routed.json"], folder, "routed_yosys.log")
    tool([sys.executable, str(sr.ROOT / "scripts" / "gates_to_spice.py"), f"{top}_routed.json",
          "--library", str(KIT_CELLS), "--top", top, "--ports", " ".join(ports),
          "--def", str(results / "6_final.def"), "--spef", str(results / "6_final.spef"),
          "-o", f"{top}_routed.spice"], folder, "routed_spice.log")
    return folder / f"{top}_routed.spice"


def gate_run(folder, header, netlist, gates, start, stop, vdd):
    recorded = read_columns(folder / "logic_inputs.dat", list(LOGIC_INPUTS.values()))
    sources = [driver_source(f"v{node}_rec", node, recorded["time"], recorded[column], stop)
               for node, column in LOGIC_INPUTS.items()]
    (folder / "kit_cells.spice").write_text(kit_subset(Path(netlist).read_text(), gates.read_text()))
    run = [header.rstrip(), f".include {netlist}", f".include {folder / 'kit_cells.spice'}",
           f".include {gates}", f".param tstop={stop:.6e} maxstep={GATE_MAX_STEP:.3e}", *sources]
    (folder / "gates_run.spice").write_text("\n".join(run) + "\n")
    sr.run_deck(folder, "power_gates", (sr.ROOT / "benches" / "power_gates.sp").read_text(), minutes=60)
    waves = read_columns(folder / "gates.dat", list(SUPPLIES.values()) + GATE_CODES)
    return logic_power(waves, vdd, start, stop), gate_codes(waves, vdd, sr.PERIOD)


def main():
    folder, header, netlist = sr.bench_inputs()
    values = [0.2 + (code + 0.5) * sr.LSB for code in INPUTS]
    first_edge = 2 * sr.PERIOD
    start = first_edge + 14 * sr.PERIOD
    stop = start + MEASURED * 14 * sr.PERIOD
    try:
        vdd = sr.header_vdd(header)

        cpu = sr.cpu_seconds()
        rows, (results, flow_cpu) = sr.parallel(lambda: converter_run(folder, header, netlist, values),
                                                lambda: routed_flow(folder))
        pins = pin_power(read_columns(folder / "pins.dat", ["v(vdd)", "i(vdd)", "v(vref)", "i(vref_src)", "v(ibias)"]),
                         start, stop)
        converter_cpu = sr.cpu_seconds() - cpu - flow_cpu

        gates = routed_gates(folder, results)
        logic, codes = gate_run(folder, header, netlist, gates, start, stop, vdd)
        gates_cpu = sr.cpu_seconds() - cpu - converter_cpu - flow_cpu
        if codes != [code for _, code, _ in rows]:
            raise sr.RunError(f"gates published {codes}, the converter {[code for _, code, _ in rows]}")
        power = total_power({**pins, **logic})
    except (sr.RunError, sr.convert_post.WaveformError, OSError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1

    for vin, code, ideal in rows:
        print(f"vin {vin:.6f} V: code {code}, ideal {ideal}, error {code - ideal:+d}")
    print(f"gate run codes: {' '.join(str(code) for code in codes)}")
    gate_lines = gates.read_text().splitlines()
    print(f"gates: {sum(1 for line in gate_lines if line.startswith('x'))} cells routed by the stock flow "
          f"in {folder / FLOW_RESULTS}")
    for line in gate_lines[1:]:
        if line.startswith("* "):
            print(f"gates: {line[2:]}")
    print(f"averaged over conversions 2 to {len(INPUTS)}, {start * 1e6:.3f} us to {stop * 1e6:.3f} us")
    print(f"gates alone: {logic['gates']:.3f} uW")
    print(f"clock buffer (sg13g2_buf_8), START and comparator buffers driving the gates: {logic['drivers']:.3f} uW, "
          f"of which {logic['drivers_unloaded']:.3f} uW, their power with no load, is in vdd_uw already "
          "and is taken off logic_uw")
    for name in ("vdd_uw", "vref_uw", "ibias_uw", "logic_uw"):
        print(f"{name} = {({**pins, **logic})[name]:.3f}")
    print(f"power_uw = {power:.3f}")
    print(f"CPU: converter run {converter_cpu:.0f} s, flow {flow_cpu:.0f} s, gate run {gates_cpu:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(sr.run_main(main))
