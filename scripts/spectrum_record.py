#!/usr/bin/env python3
"""The sine on transistors beside the model, from a make spectrum run: a table and a plot."""
import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import metrics  # noqa: E402

RUNS = ("transistor", "model", "model_noise")
LABELS = {
    "transistor": "Whole converter on transistors",
    "model": "Model, nominal die, without noise",
    "model_noise": "Model, nominal die, with kT/C and comparator noise",
}
# a difference above this between transistors and the noiseless model is a finding
FINDING_DB = 1.5
SIZE = (6.4, 4.0)
DPI = 100


class RecordError(Exception):
    pass


def read_run(folder):
    """Figures, CPU and codes of one run folder of the spectrum bench."""
    folder = Path(folder)
    try:
        log = (folder / "command.log").read_text()
        record = json.loads((folder / "spectrum.json").read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise RecordError(f"cannot read the run in {folder}: {error}") from error
    figures = {}
    for run in RUNS:
        for figure in ("sndr_db", "sfdr_db"):
            found = re.findall(rf"^{run}_{figure} = (\S+)$", log, re.MULTILINE)
            if len(found) != 1:
                raise RecordError(f"{run}_{figure} printed {len(found)} times")
            try:
                figures[f"{run}_{figure}"] = float(found[0])
            except ValueError as error:
                raise RecordError(f"unreadable {run}_{figure}: {found[0]}") from error
    cpu = re.findall(r"^cpu_seconds: (\S+)$", log, re.MULTILINE)
    if len(cpu) != 1:
        raise RecordError("the run's CPU time is missing")
    for key in ("points", "cycles", "frequency", "rate", *RUNS):
        if key not in record:
            raise RecordError(f"spectrum.json lacks {key}")
    lengths = {len(record[run]) for run in RUNS}
    if lengths != {record["points"]}:
        raise RecordError(f"spectrum.json holds records of {sorted(lengths)} codes, expected {record['points']}")
    # the log's figures must be those of the codes kept beside it
    for run in RUNS:
        sndr = metrics.sndr_db(record[run], record["cycles"])
        if abs(sndr - figures[f"{run}_sndr_db"]) > 1e-3:
            raise RecordError(f"{run}: the log's SNDR {figures[f'{run}_sndr_db']} is not that of its codes ({sndr:.3f})")
    return figures, float(cpu[0]), record


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"git: {error}") from error
    return head + (" with uncommitted changes" if dirty else "")


def table(runs, run_name):
    """runs: (corner, figures, cpu, record) for each corner, in order."""
    lines = [
        f".. Written by scripts/spectrum_record.py from {run_name}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 14 14 14 14 14 14 14",
        "",
        "   * - Corner",
        "     - Transistors SNDR (dB)",
        "     - Transistors SFDR (dB)",
        "     - Model SNDR (dB)",
        "     - Model SFDR (dB)",
        "     - Model with noise SNDR (dB)",
        "     - Codes off the model",
    ]
    differences, minutes, outside = [], [], []
    for corner, figures, cpu, record in runs:
        codes = np.array(record["transistor"]) - np.array(record["model"])
        lines += [f"   * - {corner}"] + [f"     - {figures[name]:.2f}" for name in (
            "transistor_sndr_db", "transistor_sfdr_db", "model_sndr_db", "model_sfdr_db", "model_noise_sndr_db")]
        lines.append(f"     - {np.count_nonzero(codes)}, at most {int(np.max(np.abs(codes)))} LSB")
        difference = figures["transistor_sndr_db"] - figures["model_sndr_db"]
        differences.append(f"{difference:+.2f} dB at {corner}")
        minutes.append(f"{cpu / 60:.0f}")
        if abs(difference) > FINDING_DB:
            outside.append(corner)
    first = runs[0][3]
    verdict = (f"and the one at {' and '.join(outside)} is" if outside else "and none is")
    lines += ["", f"Each record is {first['points']} conversions of a {first['frequency'] / 1e3:.3f} kHz sine "
              f"({first['cycles']} cycles). The transistors' SNDR less the noiseless model's reads "
              f"{', '.join(differences)}. A difference beyond {FINDING_DB} dB would be a finding, {verdict}. "
              f"The runs took {', '.join(minutes)} CPU-minutes."]
    return "\n".join(lines) + "\n"


def plot(record, path):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for run, style in (("transistor", "o-"), ("model", "s--")):
        codes = np.asarray(record[run], dtype=float)
        power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
        decibels = 10 * np.log10(np.maximum(power / power[record["cycles"]], 1e-12))
        bins = np.arange(len(power)) / record["points"] * record["rate"] / 1e3
        axes.plot(bins[1:], decibels[1:], style, markersize=3, label=LABELS[run])
    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("Power relative to the signal (dB)")
    axes.set_ylim(-100, 5)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, nargs="+", help="run folders of the spectrum bench, one a corner, "
                                                            "each named after its corner; the first is plotted")
    parser.add_argument("-o", "--out", type=Path, required=True, help="reST table to write")
    parser.add_argument("--plot", type=Path, required=True, help="PNG to write")
    parser.add_argument("--name", help="how the table names its run (default: make spectrum on the checked-out commit)")
    args = parser.parse_args(argv)
    try:
        runs = [(folder.name, *read_run(folder)) for folder in args.runs]
        name = args.name or f"make spectrum on {commit()}"
        args.out.write_text(table(runs, name))
        plot(runs[0][3], args.plot)
    except RecordError as error:
        print(f"spectrum_record: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out} and {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
