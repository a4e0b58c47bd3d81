#!/usr/bin/env python3
"""Decisions and codes of whole conversions under a solver setting, against a reltol 1e-6 reference.

Run it on the header and cells of a command bench's signoff folder at each corner, for
example `signoff sim signoff/selsar.toml sim --corner ss_cold --out build/solver/ss_cold`
leaves build/solver/ss_cold/spec/sim/ss_cold/{header.spice,cells.spice}. Each setting
converts the same inputs from the operating point, a few conversions a run, and the
comparator's input and the preamp's output are read at every decision.
"""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import convert_post  # noqa: E402
import selsar_run as sr  # noqa: E402

# mid-code inputs across both halves, three conversions a run
CODES = [3, 90, 200, 300, 420, 505, 518, 600, 700, 800, 930, 1020]
PER_RUN = 3
TRIM = 16
# reltol of the reference and each setting's .spiceinit lines beside the kit's
REFERENCE_RELTOL = "1e-6"
SETTINGS = {"reference": [], "today": [], "xtrtol2": ["set xtrtol=2"]}
# At reltol 1e-6 the operating point at ff_hot fails its 100 plain Newton iterations and
# every stepping method; 1000 iterations find it. The limit bears on the operating point only.
REFERENCE_CONTROL = "option itl1=1000"
# decisions: the MSB at the falling edge of cycle 4, bit k at that of cycle 13 - k
DECISION_CYCLES = range(4, 14)

PROBE = """\
selsar solver probe: DC conversions from the operating point, read at every decision
.include run.spice
.include benches/converter_from_op.inc
.include benches/converter_codes.inc

.tran 5n {{tstop}} 0 50n

.control
save v(xdut.xcore.top) v(xdut.xcore.ref) v(xdut.xcore.xcomp.pout) v(xdut.xcore.xcomp.nout)
{control}
run
let period = 357.142857e-9
let number = 0
while number lt {count}
  let cycle = 4
  while cycle le 13
    let instant = (2 + 14*number + cycle - 0.5)*period
    meas tran top_at find v(xdut.xcore.top) at=$&instant
    meas tran ref_at find v(xdut.xcore.ref) at=$&instant
    meas tran pout_at find v(xdut.xcore.xcomp.pout) at=$&instant
    meas tran nout_at find v(xdut.xcore.xcomp.nout) at=$&instant
    let input = top_at - ref_at
    let output = pout_at - nout_at
    echo "decision $&number $&cycle $&input $&output"
    let cycle = cycle + 1
  end
  let number = number + 1
end
.endc

.include benches/converter_waves.inc
.end
"""

DECISION = re.compile(r"^decision (\d+) (\d+) (\S+) (\S+)\s*$", re.MULTILINE)


class TableError(Exception):
    pass


def reference_header(header):
    """The corner's header with reltol tightened for the reference run."""
    text, count = re.subn(r"(^\.option\b.*\breltol=)\S+", rf"\g<1>{REFERENCE_RELTOL}", header, flags=re.MULTILINE)
    if count != 1:
        raise TableError("header has no reltol option")
    return text


def decisions(log, conversions):
    """(input_v, output_v) at every decision, conversion by conversion, MSB first."""
    found = {}
    for match in DECISION.finditer(log):
        number, cycle = int(float(match[1])), int(float(match[2]))
        try:
            found[number, cycle] = (float(match[3]), float(match[4]))
        except ValueError as error:
            raise TableError(f"garbled decision line: {match[0]!r}") from error
    wanted = [(number, cycle) for number in range(conversions) for cycle in DECISION_CYCLES]
    missing = [key for key in wanted if key not in found]
    if missing or len(found) != len(wanted):
        raise TableError(f"{len(found)} decisions read, {len(wanted)} expected")
    return [[found[number, cycle] for cycle in DECISION_CYCLES] for number in range(conversions)]


def compare(reference, other):
    """Largest input and output error over decisions that took the reference's path.

    A conversion is compared up to its first decision of the other sign, because from
    there the array holds another trial. Returns (input_v, output_v, flipped)."""
    if len(reference) != len(other):
        raise TableError("the two runs hold different conversions")
    worst_in = worst_out = 0.0
    flipped = 0
    for ours, theirs in zip(reference, other):
        if len(ours) != len(theirs):
            raise TableError("the two runs hold different decisions")
        for (ref_in, ref_out), (in_, out) in zip(ours, theirs):
            if (ref_out > 0) != (out > 0):
                flipped += 1
                break
            worst_in = max(worst_in, abs(in_ - ref_in))
            worst_out = max(worst_out, abs(out - ref_out))
    return worst_in, worst_out, flipped


def run_setting(folder, header, netlist, setting, values):
    """Codes and decisions of one setting over values, PER_RUN conversions a run, side by side."""
    if setting == "reference":
        header = reference_header(header)
    chunks = [values[first:first + PER_RUN] for first in range(0, len(values), PER_RUN)]

    def one(number, chunk):
        run = Path(folder) / setting / f"run{number}"
        run.mkdir(parents=True, exist_ok=True)
        sr.write_spiceinit(run, SETTINGS[setting])
        (run / "run.spice").write_text(sr.run_file(header, netlist, TRIM, chunk))
        control = REFERENCE_CONTROL if setting == "reference" else ""
        log = sr.run_deck(run, "probe", PROBE.format(count=len(chunk), control=control), minutes=120)
        rows = sr.codes(run, len(chunk), sr.header_vdd(header))
        return [code for _, code, _ in rows], decisions(log, len(chunk))

    results = sr.parallel(*[(lambda number=number, chunk=chunk: one(number, chunk))
                            for number, chunk in enumerate(chunks)])
    codes = [code for found, _ in results for code in found]
    found = [conversion for _, taken in results for conversion in taken]
    return codes, found


def table(rows):
    """reStructuredText list-table of (corner, setting, input LSB, output mV, flips, codes off)."""
    out = [".. list-table::", "   :header-rows: 1", ""]
    head = ["Corner", "Setting", "Comparator input, worst error (LSB)", "Preamp output, worst error (mV)",
            "Decisions of the other sign", "Codes unlike the reference"]
    for line in [head] + [[str(cell) for cell in row] for row in rows]:
        out.append("   * - " + line[0])
        out.extend("     - " + cell for cell in line[1:])
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", action="append", required=True, metavar="NAME=FOLDER",
                        help="a corner's name and the folder that holds its header.spice and cells.spice")
    parser.add_argument("--work", required=True, help="folder for the runs")
    parser.add_argument("-o", "--output", required=True, help="reStructuredText file for the table and codes")
    args = parser.parse_args(argv)
    values = [0.2 + (code + 0.5) * sr.LSB for code in CODES]
    rows, code_lines = [], []
    try:
        corners = []
        for item in args.corner:
            name, _, folder = item.partition("=")
            if not name or not folder:
                raise TableError(f"--corner {item!r} is not NAME=FOLDER")
            header = (Path(folder) / "header.spice").read_text()
            netlist = str(Path(folder) / "cells.spice")
            corners += [(name, setting, header, netlist) for setting in SETTINGS]
        # every corner and setting side by side, at most one ngspice a core
        results = sr.parallel(*[
            (lambda name=name, setting=setting, header=header, netlist=netlist:
             run_setting(Path(args.work) / name, header, netlist, setting, values))
            for name, setting, header, netlist in corners])
        found = {(name, setting): result for (name, setting, _, _), result in zip(corners, results)}
        for name in dict.fromkeys(name for name, _, _, _ in corners):
            reference_codes, reference = found[name, "reference"]
            code_lines.append(f"{name}, reference: {' '.join(map(str, reference_codes))}")
            for setting in list(SETTINGS)[1:]:
                codes, taken = found[name, setting]
                worst_in, worst_out, flipped = compare(reference, taken)
                off = sum(1 for ours, theirs in zip(reference_codes, codes) if ours != theirs)
                rows.append([name, setting, f"{worst_in / sr.LSB:.3f}", f"{worst_out * 1e3:.3f}", flipped, off])
                code_lines.append(f"{name}, {setting}: {' '.join(map(str, codes))}")
    except (TableError, sr.RunError, convert_post.WaveformError, OSError) as error:
        print(f"solver_table: {error}", file=sys.stderr)
        return 1
    text = [".. Generated by scripts/solver_table.py.", "", table(rows), "Codes, inputs at the middle of codes "
            + ", ".join(map(str, CODES)) + ":", ""] + [f"- {line}" for line in code_lines]
    Path(args.output).write_text("\n".join(text) + "\n")
    print("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
