#!/usr/bin/env python3
"""Decks and ngspice runs for the command benches (dc8, midscale, power)."""
import os
import re
import subprocess
from pathlib import Path

import numpy as np

import convert_post

ROOT = Path(__file__).resolve().parents[1]
LSB = 0.5 / 1024
VREF = 0.45
PERIOD = 1 / 2.8e6
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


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


def failures(log):
    """Log lines that void a run; a stepping method that gives way to the next is not one."""
    return [
        line for line in log.splitlines()
        if re.search(r"^\s*error|error:|failed|aborted|too small|transient op started", line, re.I)
        and not re.search(r"gmin stepping|source stepping", line)
    ]


def run_deck(folder, name, text, minutes=15):
    """Run one deck in folder; return its log.

    Any ngspice error fails the bench, and so does an operating point that fell back
    to a transient one, because that leaves the latches undecided.
    """
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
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


def trim_sources(code):
    if not 0 <= code <= 31:
        raise RunError(f"trim code {code} out of range")
    return "\n".join(
        f"vtrim{bit} trim{bit} 0 {'{vdd}' if (code >> bit) & 1 else 0}" for bit in range(5)
    )


CONVERTER = """\
* {title}
{header}
{options}
.include {netlist}
.include {root}/spice/selsar_core.spice
{logic}
.param tcyc={period}
.param edge0={{2*tcyc}}
{trim}
{vin}
rvin vin_src vin 1k
vdd vdd 0 {{vdd}}
vref_src vref_src 0 {{vref}}
rvref vref_src vref 50
iibias 0 ibias 1u
vclk clk_src 0 pulse(0 {{vdd}} {{tcyc}} 1n 1n {{tcyc/2 - 1n}} {{tcyc}})
rclk clk_src clk 100
vstart start_src 0 pwl(0 0 {{edge0 - tcyc/2}} 0 {{edge0 - tcyc/2 + 1n}} {{vdd}})
rstart start_src start 100
{dut}
xl9 l9 d9 vdd 0 sg13g2_buf_1
xl8 l8 d8 vdd 0 sg13g2_buf_1
xl7 l7 d7 vdd 0 sg13g2_buf_1
xl6 l6 d6 vdd 0 sg13g2_buf_1
xl5 l5 d5 vdd 0 sg13g2_buf_1
xl4 l4 d4 vdd 0 sg13g2_buf_1
xl3 l3 d3 vdd 0 sg13g2_buf_1
xl2 l2 d2 vdd 0 sg13g2_buf_1
xl1 l1 d1 vdd 0 sg13g2_buf_1
xl0 l0 d0 vdd 0 sg13g2_buf_1
xldone ldone done vdd 0 sg13g2_buf_1
.tran 5n {stop} 0 50n
.control
save {saves}
run
{measures}
linearize {columns}
set wr_singlescale
set wr_vecnames
wrdata convert.dat {columns}
.endc
.end
"""

COSIM_LOGIC = """\
.include {root}/spice/selsar_cosim.spice
.model sar_logic_cosim d_cosim simulation="{root}/build/cosim/sar_cosim.so"
"""

COSIM_DUT = """\
xdut vin vref ibias clk start trim4 trim3 trim2 trim1 trim0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done vdd 0 selsar"""


def edge(index):
    """Time of the clock's rising edge that enters cycle index of the first conversion (1-based)."""
    return (2 + index - 1) * PERIOD


def input_source(values):
    """VIN one value a conversion, each moved 20 ns after the previous sampling instant."""
    points = [f"0 {values[0]:.7f}"]
    for number, value in enumerate(values[1:]):
        move = edge(4) + number * 14 * PERIOD + 20e-9
        points.append(f"{move:.6e} {values[number]:.7f} {move + 10e-9:.6e} {value:.7f}")
    return "vin_src vin_src 0 pwl(" + "\n+ ".join(points) + ")"


def converter_deck(title, header, netlist, values, trim, measures="", extra_saves="", logic=None, options=""):
    """A whole-converter deck from the operating point, one conversion a value."""
    stop = edge(1) + 14 * PERIOD * len(values) + PERIOD
    columns = " ".join(["v(vin_src)", "v(clk)", "v(done)"] + [f"v(d{bit})" for bit in range(9, -1, -1)]
                       + ["v(xdut.xcore.sample)"])
    return CONVERTER.format(
        title=title, header=header, options=options, netlist=netlist, root=ROOT,
        logic=logic or COSIM_LOGIC.format(root=ROOT), dut=COSIM_DUT, period=f"{PERIOD:.9e}",
        trim=trim_sources(trim), vin=input_source(values), stop=f"{stop:.6e}",
        saves=columns + " " + extra_saves, measures=measures, columns=columns,
    )


def codes(folder, conversions, vdd):
    waves = convert_post.read_waveforms(Path(folder) / "convert.dat")
    _, _, rows = convert_post.decode(waves, vdd)
    if len(rows) != conversions:
        raise RunError(f"{len(rows)} conversions decoded, {conversions} expected")
    return rows


def midscale_trim(folder, header, netlist, trim=16):
    """Ideal fractional trim code from one measured midscale error.

    One lower-half conversion just below VREF is read at its last decision, when
    the kept bits and bit 0's trial are grounded (N units). The lower half's top
    transition then lies at T = VIN - (TOP - TAP - os_lower) + (511 - N) w, and the
    upper half starts at VREF + os_upper, so the midscale error is
    VREF + os_upper - T - w. TOP and TAP carry every kick of the reference switch.
    """
    # 6.5 LSB below VREF keeps a die with a few mV of comparator offset in the lower half
    vin = VREF - 6.5 * LSB
    last = edge(14) - PERIOD / 2 - 5e-9
    measures = "\n".join([
        f"meas tran top_last find v(xdut.xcore.top) at={last:.6e}",
        f"meas tran tap_last find v(xdut.xcore.tap) at={last:.6e}",
        f"meas tran vref_pin find v(vref) at={last:.6e}",
    ])
    deck = converter_deck("midscale: one conversion near midscale", header, netlist, [vin], trim,
                          measures, "v(xdut.xcore.top) v(xdut.xcore.tap) v(vref)")
    log = run_deck(folder, "midscale", deck)
    vdd = float(re.search(r"^\.param vdd=(\S+)", header, re.MULTILINE).group(1))
    (_, code, _), = codes(folder, 1, vdd)
    if code >= 512:
        raise RunError(f"midscale conversion landed in the upper half (code {code})")
    grounded = code | 1
    residue = measured(log, "top_last") - measured(log, "tap_last")
    offset_upper, offset_lower = comparator_offsets(folder, header, netlist)
    step = tap_step(folder, header, netlist, trim)
    transition = vin - (residue - offset_lower) + (511 - grounded) * LSB
    error = measured(log, "vref_pin") + offset_upper - transition - LSB
    return trim + error / step, {"code": code, "residue_v": residue, "offset_upper_v": offset_upper,
                                 "offset_lower_v": offset_lower, "step_v": step, "error_v": error}


OFFSET = """\
* comparator offset at two common modes
{header}
.include {netlist}
vdd vdd 0 {{vdd}}
iibias 0 ibias 1u
xbias ibias vbp vdd 0 bias
vclk clk 0 {{vdd}}
vcm cm 0 {cm}
vdiff top cm 0
vref_in ref cm 0
xcomp top ref clk comp vbp vdd 0 comparator
.control
dc vdiff -0.02 0.02 0.0005
let split = v(xcomp.pout) - v(xcomp.nout)
meas dc offset when split=0
.endc
.end
"""


def comparator_offsets(folder, header, netlist):
    """Preamp input offsets (top minus ref at the output balance) at 0.45 V and 0.2 V."""
    values = []
    for name, cm in (("offset_upper", VREF), ("offset_lower", VREF - 0.25)):
        log = run_deck(folder, name, OFFSET.format(header=header, netlist=netlist, cm=cm))
        values.append(measured(log, "offset"))
    return values


LADDER = """\
* tap at one trim code
{header}
.include {netlist}
vdd vdd 0 {{vdd}}
vref vref 0 {{vref}}
{trim}
xladder vref tap trim4 trim3 trim2 trim1 trim0 vdd 0 trim_ladder
.control
op
let tapv = v(tap)
echo "tapv = $&tapv"
.endc
.end
"""


def tap_step(folder, header, netlist, trim):
    low, high = (trim, trim + 1) if trim < 31 else (trim - 1, trim)
    taps = []
    for code in (low, high):
        log = run_deck(folder, f"tap{code}", LADDER.format(header=header, netlist=netlist, trim=trim_sources(code)))
        taps.append(measured(log, "tapv"))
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
