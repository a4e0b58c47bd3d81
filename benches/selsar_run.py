#!/usr/bin/env python3
"""Decks and ngspice runs for the command benches (dc8, midscale, power)."""
import contextlib
import fcntl
import os
import re
import resource
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import convert_post
import thresholds

ROOT = Path(__file__).resolve().parents[1]
LSB = 0.5 / 1024
VREF = 0.45
PERIOD = 1 / 2.8e6
# ngspice runs at once over every command bench of this checkout, however deep their tasks
# nest: the cores this process may run on, so a bench started under taskset keeps to them
CORES = len(os.sched_getaffinity(0)) or 1
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
# ngspice lowers trtol to 1 for XSPICE devices, and xtrtol sets it. At 2 a conversion takes
# 0.80 of its CPU; doc/solver.rst holds its decisions and codes against a reltol 1e-6
# reference at tt, ss_cold and ff_hot. The power deck keeps trtol 1, as no table covers it.
CONVERSION_SOLVER = ("set xtrtol=2",)
CONVERSION_DECKS = ("conversions", "midscale")


class RunError(Exception):
    pass


class Slots:
    """A pool of count slots shared by every process that names the same folder.

    A run holds an exclusive lock on one of count files while its ngspice runs. The kernel
    drops the lock when the holder closes the file or exits, however it ends, so a stopped
    bench frees its slots.
    """

    WAIT = 0.2

    def __init__(self, folder, count):
        self.folder = Path(folder)
        self.count = count

    @contextlib.contextmanager
    def held(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        while True:
            for number in range(self.count):
                handle = open(self.folder / f"slot{number}", "w")
                try:
                    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    handle.close()
                    continue
                try:
                    yield number
                finally:
                    handle.close()
                return
            time.sleep(self.WAIT)


SIMULATIONS = Slots(ROOT / "build" / "ngspice_slots", CORES)


def typical_header(header):
    """The corner's model header moved to tt, 27 C and 1.2 V, keeping seed and mismatch."""
    swaps = [
        (r"(cornerMOS[lh]v\.lib mos_)(tt|ss|ff|sf|fs)", r"\1tt"),
        (r"(cornerRES\.lib res_)(typ|wcs|bcs)", r"\1typ"),
        (r"(cornerCAP\.lib cap_)(typ|wcs|bcs)", r"\1typ"),
        (r"(cornerHBT\.lib hbt_)(typ|wcs|bcs)", r"\1typ"),
        (r"(cornerDIO\.lib dio_)(tt|ss|ff)", r"\1tt"),
        (r"^\.temp .*$", ".temp 27"),
        (r"^\.param vdd=.*$", ".param vdd=1.2"),
    ]
    text = header
    for pattern, replacement in swaps:
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
        if count == 0:
            raise RunError(f"header has no line for {pattern}")
    return text


def write_spiceinit(folder, extra=()):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {kit / name}" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath {ROOT} )")
    lines += list(extra)
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_folder(folder, name):
    """A subfolder of its own for one ngspice run, so that runs in parallel share no files."""
    path = Path(folder) / name
    path.mkdir(parents=True, exist_ok=True)
    write_spiceinit(path)
    return path


def parallel(*tasks):
    """Results of independent tasks, in order, each run in a thread of its own.

    A thread only waits on its ngspice, which runs single-threaded, and run_deck lets no
    more ngspice runs go at once than there are cores, however the tasks nest. A failed
    task stops those not yet started.
    """
    pool = ThreadPoolExecutor(max_workers=len(tasks) or 1)
    try:
        futures = [pool.submit(task) for task in tasks]
        return [future.result() for future in futures]
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


def cpu_seconds():
    """User and system CPU of this process and of every process it ran and waited for."""
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(usage.ru_utime + usage.ru_stime for usage in used)


def run_main(main):
    """A command bench's exit status; its CPU is printed last, whether it passed or not."""
    try:
        return main()
    finally:
        print(f"cpu_seconds: {cpu_seconds():.1f}", flush=True)


def bench_inputs():
    """A command bench's run folder, its corner's model header and its cells' netlist."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    write_spiceinit(folder)
    return folder, header, netlist


def failures(log):
    """Log lines that void a run; a stepping method that gives way to the next is not one."""
    return [
        line for line in log.splitlines()
        if re.search(r"^\s*error|error:|failed|aborted|too small|transient op started", line, re.I)
        and not re.search(r"gmin stepping|source stepping", line)
    ]


def run_deck(folder, name, text, minutes=30):
    """Run one deck in folder; return its log.

    Any ngspice error fails the bench, and so does an operating point that fell back
    to a transient one, because that leaves the latches undecided.
    """
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return ngspice(folder, name, deck, minutes)


def ngspice(folder, name, deck, minutes):
    try:
        with SIMULATIONS.held():
            result = subprocess.run(
                ["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=minutes * 60
            )
    except subprocess.TimeoutExpired as error:
        raise RunError(f"{name}: ngspice timed out") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = failures(log)
    if result.returncode != 0 or bad:
        raise RunError(f"{name}: ngspice failed: {(bad or [f'exit {result.returncode}'])[0]}")
    return log


def measured(log, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if not match:
        raise RunError(f"no value for {name}")
    return float(match.group(1))


def trim_code(code):
    if not (isinstance(code, int) and 0 <= code <= 31):
        raise RunError(f"trim code {code} out of range")
    return code


def trim_sources(code):
    """Static trim pins as sources, for decks that have no trim parameter."""
    return "\n".join(
        f"vtrim{bit} trim{bit} 0 {'{vdd}' if (trim_code(code) >> bit) & 1 else 0}" for bit in range(5)
    )


COSIM_LOGIC = """\
.include {root}/spice/selsar_cosim.spice
.model sar_logic_cosim d_cosim simulation="{root}/build/cosim/sar_cosim.so"
"""


def input_source(values):
    """VIN one value a conversion, each moved 20 ns after the previous sampling instant."""
    points = [f"0 {values[0]:.7f}"]
    for number, value in enumerate(values[1:]):
        move = f"edge0 + {3 + 14 * number}*tcyc + 20n"
        points.append(f"{{{move}}} {values[number]:.7f} {{{move} + 10n}} {value:.7f}")
    return "vin_src vin_src 0 pwl(" + "\n+ ".join(points) + ")"


def run_file(header, netlist, trim, values=(), logic=None, source=None):
    """run.spice for a deck: the corner, the circuit, the trim code and VIN. VIN steps to each
    of values in turn, or source, a (conversions, vin_src line) pair, drives it instead."""
    lines = [header.rstrip(), f".include {netlist}"]
    if values and source:
        raise RunError("VIN takes either values or a source")
    if values:
        source = (len(values), input_source(values))
    if source:
        count, line = source
        lines += [(logic or COSIM_LOGIC.format(root=ROOT)).rstrip(), f".param conversions={count}", line]
    lines.append(f".param trim={trim_code(trim)}")
    return "\n".join(lines) + "\n"


def run_bench_deck(folder, deck, run_text, name=None, minutes=30):
    """Run benches/DECK.sp in folder with run_text as its run.spice; return the log."""
    folder = Path(folder)
    (folder / "run.spice").write_text(run_text)
    text = (ROOT / "benches" / f"{deck}.sp").read_text()
    return run_deck(folder, name or deck, text, minutes)


def conversions(folder, header, netlist, values, trim, deck="conversions", logic=None, minutes=60):
    """Run a whole-converter deck from the operating point; return its log and (vin, code, ideal) rows."""
    write_spiceinit(folder, CONVERSION_SOLVER if deck in CONVERSION_DECKS else ())
    log = run_bench_deck(folder, deck, run_file(header, netlist, trim, values, logic), minutes=minutes)
    return log, codes(folder, len(values), header_vdd(header))


def header_vdd(header):
    match = re.search(r"^\.param vdd=(\S+)", header, re.MULTILINE)
    if not match:
        raise RunError("header has no vdd")
    return float(match.group(1))


def codes(folder, conversions_run, vdd):
    waves = convert_post.read_waveforms(Path(folder) / "convert.dat")
    _, _, rows = convert_post.decode(waves, vdd)
    if len(rows) != conversions_run:
        raise RunError(f"{len(rows)} conversions decoded, {conversions_run} expected")
    return rows


def midscale_error(folder, header, netlist, trim=16):
    """Midscale error of the die at code trim, from one conversion and the comparator's thresholds.

    One lower-half conversion just below VREF is read twice on the top plate: as
    held at the MSB decision (H) and at the last decision (L), when the kept bits
    and bit 0's trial are grounded (N units). Referred to the held top plate, the
    lower half's top transition lies at T = H - (L - TAP - os_lower) + (511 - N) w
    and the upper half starts at VREF + os_upper, so the midscale error is
    VREF + os_upper - T - w. L and TAP carry every kick of the reference switch.
    The switch's turn-off step (VIN - H) moves both transitions alike.
    """
    # 6.5 LSB below VREF keeps a die with a few mV of comparator offset in the lower half
    vin = VREF - 6.5 * LSB
    conversion_folder = run_folder(folder, "conversion")
    threshold_folder = run_folder(folder, "thresholds")
    (log, ((_, code, _),)), (offset_upper, offset_lower) = parallel(
        lambda: conversions(conversion_folder, header, netlist, [vin], trim, deck="midscale"),
        lambda: thresholds.thresholds(threshold_folder, header, netlist, trim),
    )
    if code >= 512:
        raise RunError(f"midscale conversion landed in the upper half (code {code})")
    grounded = code | 1
    held = measured(log, "top_held")
    residue = measured(log, "top_last") - measured(log, "tap_last")
    transition = held - (residue - offset_lower) + (511 - grounded) * LSB
    vref = measured(log, "vref_pin")
    error = vref + offset_upper - transition - LSB
    return error, {"code": code, "residue_v": residue, "offset_upper_v": offset_upper,
                   "offset_lower_v": offset_lower, "vref_v": vref,
                   "transition_v": transition, "pedestal_v": vin - held}


def midscale_trim(folder, header, netlist, trim=16):
    """Ideal fractional trim code from one measured midscale error: code used + error / step."""
    (error, parts), step = parallel(
        lambda: midscale_error(folder, header, netlist, trim),
        lambda: tap_step(run_folder(folder, "taps"), header, netlist, trim),
    )
    return trim + error / step, dict(parts, error_v=error, step_v=step, trim=trim)


def nearest_code(ideal):
    """The trim code a die is given: its ideal fractional code, rounded and held in range."""
    return int(min(31, max(0, round(ideal))))


def tap_step(folder, header, netlist, trim):
    low, high = (trim, trim + 1) if trim < 31 else (trim - 1, trim)
    taps = []
    for code in (low, high):
        log = run_bench_deck(folder, "tap", run_file(header, netlist, code), name=f"tap{code}")
        taps.append(measured(log, "tap_v"))
    step = taps[1] - taps[0]
    if not 0.2 * LSB < step < 2 * LSB:
        raise RunError(f"tap step {step:.3e} V is far from half an LSB")
    return step


def endpoint_error(values, codes_out):
    """Largest distance of each code from the line through the first and last points, in LSB."""
    vin = np.asarray(values, dtype=float)
    code = np.asarray(codes_out, dtype=float)
    if len(vin) < 3 or len(vin) != len(code):
        raise RunError("endpoint line needs three or more matched points")
    order = np.argsort(vin)
    vin, code = vin[order], code[order]
    if vin[-1] == vin[0] or code[-1] == code[0]:
        raise RunError("endpoint line is degenerate")
    line = code[0] + (code[-1] - code[0]) * (vin - vin[0]) / (vin[-1] - vin[0])
    return float(np.max(np.abs(code - line)))
