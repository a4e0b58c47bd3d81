#!/usr/bin/env python3
"""Whole-converter conversions astride 255/256, first after an idle and after four lower-half conversions.

Run it on the header and cell netlist of a signoff sim folder, for example
build/signoff/selsar.sim.model/spec/model/ss_cold/{run.sp,cells.spice}: the lines of run.sp
before its first .include of cells.spice are the corner's header.
"""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import selsar_run as sr  # noqa: E402

# 255/256 sits near 0.325 V at trim code 16; the first and sixth conversions are the same
# input a quarter LSB above the settled transition, the last one half an LSB below it
ABOVE = 0.325 + 0.15 * sr.LSB
BELOW = 0.325 - 0.5 * sr.LSB
LOWER = 0.30
SEQUENCE = [ABOVE, LOWER, LOWER, LOWER, LOWER, ABOVE, BELOW]


def header_of(run_sp):
    lines = []
    for line in Path(run_sp).read_text().splitlines():
        if line.startswith(".include cells.spice"):
            return "\n".join(lines) + "\n"
        lines.append(line)
    raise sr.RunError(f"{run_sp} has no .include of cells.spice")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run-sp", required=True, help="a signoff run.sp whose header gives the corner")
    parser.add_argument("--netlist", required=True, help="the cells of that run (cells.spice)")
    parser.add_argument("--folder", required=True)
    parser.add_argument("--trim", type=int, default=16)
    args = parser.parse_args()
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    sr.write_spiceinit(folder)
    try:
        _, rows = sr.conversions(folder, header_of(args.run_sp), str(Path(args.netlist).resolve()), SEQUENCE,
                                 args.trim, minutes=90)
    except (sr.RunError, sr.convert_post.WaveformError) as error:
        print(f"history_convert: {error}", file=sys.stderr)
        return 1
    for number, (vin, code, _) in enumerate(rows):
        print(f"conversion {number}: vin {vin:.6f} V, code {code}")
    return 0


if __name__ == "__main__":
    sys.exit(sr.run_main(main))
