#!/usr/bin/env python3
"""Decks and ngspice runs for the command benches (dc8, midscale, power)."""
import fcntl
import hashlib
import os
import re
import resource
import shutil
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import convert_post
import thresholds

ROOT = Path(__file__).resolve().parents[1]
LSB = 0.5 / 1024
VREF = 0.45
PERIOD = 1 / 2.8e6
# ngspice runs of one bench at once, however deep its tasks nest: the cores this process
# may run on, so a bench started under taskset keeps to its cores
CORES = len(os.sched_getaffinity(0)) or 1
SIMULATIONS = threading.BoundedSemaphore(CORES)
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
# Runs shared between the corners and samples of one bench in one sign-off run: a folder
# beside their run folders, set by bench_inputs. None runs every deck.
SHARED_RUNS = None
SHARED_COUNT = {"run": 0, "shared": 0}
SHARED_LOCK = threading.Lock()
SHARED_NOTE = "shared_run.txt"


class RunError(Exception):
    pass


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


def write_spiceinit(folder):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {kit / name}" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath {ROOT} )")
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
        if SHARED_COUNT["shared"]:
            print(f"shared runs: {SHARED_COUNT['shared']} ngspice runs took the log of a run with the same inputs "
                  f"at another corner or sample of this bench; {SHARED_COUNT['run']} ran here", flush=True)
        print(f"cpu_seconds: {cpu_seconds():.1f}", flush=True)


def bench_inputs():
    """A command bench's run folder, its corner's model header and its cells' netlist."""
    global SHARED_RUNS
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    write_spiceinit(folder)
    SHARED_RUNS = folder.parent / ".shared_runs"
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
    to a transient one, because that leaves the latches undecided. Under a bench, a deck
    whose inputs match one already run for another corner or sample of the same bench
    in this sign-off run takes that run's log and files (see shared_run).
    """
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    if SHARED_RUNS is None:
        return ngspice(folder, name, deck, minutes)
    return shared_run(folder, name, deck, minutes)


def ngspice(folder, name, deck, minutes):
    try:
        with SIMULATIONS:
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


# an absolute path in a deck or in a file it reads
PATH_TOKEN = re.compile(r"/[^\s\"'(){}=,;]+")


def file_digest(path, depth=0):
    """A file's content as a deck reads it: the kit's files by path, since the kit does not
    change within a run; a text file by its normal form; any other file by its bytes."""
    path = str(path)
    kit = os.environ.get("PDK_ROOT", "").rstrip("/")
    if kit and path.startswith(kit + "/"):
        return "kit " + path
    data = Path(path).read_bytes()
    try:
        data = normal_text(data.decode("utf-8"), depth + 1).encode()
    except UnicodeDecodeError:
        pass
    return hashlib.sha256(data).hexdigest()


def normal_text(text, depth=0):
    """A deck's lines without comments, each absolute file path replaced by its content's
    digest, so that a run folder's own path or title does not tell two runs apart."""
    if depth > 8:
        raise RunError("files include each other more than 8 deep")

    def content(match):
        path = match.group(0)
        return file_digest(path, depth) if os.path.isfile(path) else path

    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped and not stripped.startswith("*"):
            lines.append(PATH_TOKEN.sub(content, stripped))
    return "\n".join(lines)


def run_key(folder, deck):
    """Digest of everything a run may read: its deck and every file already in its folder
    but the logs, which no deck reads and which echo the deck's title."""
    digest = hashlib.sha256(normal_text(deck.read_text()).encode())
    for path in sorted(Path(folder).iterdir()):
        if path.is_file() and path != deck and path.suffix != ".log" and path.name != SHARED_NOTE:
            digest.update(f"\n{path.name} {file_digest(path)}".encode())
    return digest.hexdigest()


def shared_run(folder, name, deck, minutes):
    """ngspice gives the same log for the same inputs, so among the corners and samples of
    one bench a run whose inputs match a run already made takes that run's log and files
    (the runs at typical of every corner, for one). A lock on the inputs' digest lets one
    run go and the others wait for it. Only a run that passed is kept; a stored run that
    lacks its log fails the bench."""
    SHARED_RUNS.mkdir(parents=True, exist_ok=True)
    key = run_key(folder, deck)
    stored = SHARED_RUNS / key
    with open(SHARED_RUNS / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if stored.is_dir():
            log_file = stored / "log.txt"
            if not log_file.is_file():
                raise RunError(f"{name}: the stored run {stored} has no log")
            for path in stored.iterdir():
                if path.name not in ("log.txt", "origin.txt") and path.is_file():
                    shutil.copyfile(path, folder / path.name)
            log = log_file.read_text()
            (folder / f"{name}.log").write_text(log)
            origin = (stored / "origin.txt").read_text().strip()
            with open(folder / SHARED_NOTE, "a") as note:
                note.write(f"{name}: the log and files of {origin}, whose inputs are the same\n")
            with SHARED_LOCK:
                SHARED_COUNT["shared"] += 1
            return log
        before = {path.name: path.stat().st_mtime_ns for path in Path(folder).iterdir() if path.is_file()}
        log = ngspice(folder, name, deck, minutes)
        with SHARED_LOCK:
            SHARED_COUNT["run"] += 1
        partial = SHARED_RUNS / f"{key}.partial"
        shutil.rmtree(partial, ignore_errors=True)
        partial.mkdir()
        for path in Path(folder).iterdir():
            written = path.name not in before or path.stat().st_mtime_ns != before[path.name]
            if path.is_file() and written and path != deck and path.name != f"{name}.log":
                shutil.copyfile(path, partial / path.name)
        (partial / "origin.txt").write_text(f"{deck}\n")
        (partial / "log.txt").write_text(log)
        partial.rename(stored)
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


def run_file(header, netlist, trim, values=(), logic=None):
    """run.spice for a deck: the corner, the circuit, the trim code and VIN."""
    lines = [header.rstrip(), f".include {netlist}"]
    if values:
        lines += [(logic or COSIM_LOGIC.format(root=ROOT)).rstrip(), f".param conversions={len(values)}",
                  input_source(values)]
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
