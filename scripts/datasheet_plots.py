#!/usr/bin/env python3
"""Datasheet plots from the sign-off runs, one PNG a plot."""
import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.image as mpimg  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import metrics, population  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
VIN_LOW = 0.2
LSB = 0.5 / 1024
LIMITS = ROOT / "signoff" / "selsar.limits.toml"

# 640 x 400 pixels
SIZE = (6.4, 4.0)
DPI = 100

# dc8 prints the model's code between the two
CODE_LINE = re.compile(r"^vin (\S+) V: code (\d+),(?: model \d+,)? ideal (\d+)", re.MULTILINE)

PLOTS = {}


class InputError(Exception):
    pass


def plot(name):
    """Register a plot function under its file name."""
    def register(function):
        PLOTS[name] = function
        return function
    return register


# inputs

def text_of(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from error


def read_values(path):
    """Rows of a run's spec/values.csv."""
    rows = list(csv.DictReader(text_of(path).splitlines()))
    if not rows or not {"row", "where", "value", "unit"} <= set(rows[0]):
        raise InputError(f"{path} is not a values table")
    return rows


def figures(rows, row):
    """(where, value) of one row, in file order."""
    found = []
    for entry in rows:
        if entry["row"] != row:
            continue
        try:
            value = float(entry["value"])
        except ValueError as error:
            raise InputError(f"{row} at {entry['where']}: value {entry['value']!r} is not a number") from error
        if not math.isfinite(value):
            raise InputError(f"{row} at {entry['where']}: value is {entry['value']}")
        found.append((entry["where"], value))
    if not found:
        raise InputError(f"no figure for {row}")
    return found


def netlists(rows, row):
    """What signoff says each figure of a row was simulated on."""
    return {entry.get("netlist") or "unknown" for entry in rows if entry["row"] == row}


def read_codes(path):
    """(vin, code, ideal) lines that the whole-converter benches print."""
    codes = [(float(vin), int(code), int(ideal)) for vin, code, ideal in CODE_LINE.findall(text_of(path))]
    if not codes:
        raise InputError(f"{path} holds no codes")
    return codes


def read_printed(path, names):
    """name = number lines of a bench's printout."""
    text = text_of(path)
    values = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not match:
            raise InputError(f"{path} has no {name}")
        try:
            values[name] = float(match.group(1))
        except ValueError as error:
            raise InputError(f"{path}: {name} = {match.group(1)!r} is not a number") from error
        if not math.isfinite(values[name]):
            raise InputError(f"{path}: {name} is {match.group(1)}")
    return values


def limit(row, bound="max"):
    """A bound of a locked row."""
    try:
        rows = tomllib.loads(text_of(LIMITS))["spec"]
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise InputError(f"{LIMITS} has no rows: {error}") from error
    for entry in rows:
        if entry.get("name") == row and bound in entry:
            return entry[bound]
    raise InputError(f"{LIMITS} has no {bound} for {row}")


def netlist_kind(folder):
    """What a bench simulated: the schematic, with the array as extracted where it was."""
    text = text_of(Path(folder) / "cells.spice")
    return "schematic, extracted array" if re.search(r"cdac_array, extracted", text) else "schematic"


class Runs:
    """Where the sign-off runs left their results."""

    def __init__(self, signoff, power=None):
        self.signoff = Path(signoff)
        self.power = power

    def bench(self, bench, corner, config="selsar"):
        folder = self.signoff / config / "spec" / bench / corner
        if bench == "power" and self.power:
            folder = Path(self.power)
        if not folder.is_dir():
            raise InputError(f"no run of {bench} at {corner} in {folder}")
        return folder

    def values(self, config):
        return read_values(self.signoff / config / "spec" / "values.csv")


def figure(title):
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.set_title(title, fontsize=10)
    return fig, axes


# plots

def converter_codes(runs):
    """Codes of the convert and dc8 benches at each corner, with what each simulated."""
    found = {}
    kinds = set()
    for corner in CORNERS:
        convert = runs.bench("convert", corner)
        dc8 = runs.bench("dc8", corner)
        found[corner] = {"convert": read_codes(convert / "post.log"), "dc8": read_codes(dc8 / "command.log")}
        kinds |= {netlist_kind(convert), netlist_kind(dc8)}
    return found, " and ".join(sorted(kinds))


@plot("transfer.png")
def transfer(runs):
    found, kind = converter_codes(runs)
    fig, axes = figure(f"Transfer, convert and dc8 benches ({kind})")
    axes.plot([VIN_LOW, VIN_LOW + 1024 * LSB], [0, 1024], color="grey", linewidth=1, label="ideal")
    for corner, benches in found.items():
        for bench, marker in (("convert", "o"), ("dc8", "s")):
            vin = [row[0] for row in benches[bench]]
            code = [row[1] for row in benches[bench]]
            axes.plot(vin, code, marker, color=COLOURS[corner], fillstyle="none", label=f"{bench} {corner}")
    axes.set_xlabel("VIN (V)")
    axes.set_ylabel("code")
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    return fig


@plot("code_error.png")
def code_error(runs):
    found, kind = converter_codes(runs)
    fig, axes = figure(f"Code error against the ideal transfer, convert and dc8 ({kind})")
    for corner, benches in found.items():
        for bench, marker in (("convert", "o"), ("dc8", "s")):
            vin = [row[0] for row in benches[bench]]
            error = [row[1] - row[2] for row in benches[bench]]
            axes.plot(vin, error, marker, color=COLOURS[corner], fillstyle="none", label=f"{bench} {corner}")
    axes.axhline(0, color="grey", linewidth=1)
    axes.set_xlabel("VIN (V)")
    axes.set_ylabel("code - ideal (LSB)")
    axes.legend(fontsize=7, ncol=3)
    axes.grid(alpha=0.3)
    return fig


@plot("power.png")
def power(runs):
    folder = runs.bench("power", "tt")
    parts = read_printed(folder / "command.log", ["vdd_uw", "vref_uw", "ibias_uw", "logic_uw", "power_uw"])
    labels = ["VDD pin\n(analog, cells)", "VREF pin", "IBIAS pin", "logic gates\n(own run)"]
    values = [parts["vdd_uw"], parts["vref_uw"], parts["ibias_uw"], parts["logic_uw"]]
    fig, axes = figure(f"Power at tt, power bench ({netlist_kind(folder)}): {parts['power_uw']:.1f} uW in all")
    bars = axes.bar(labels, values, color="tab:blue")
    axes.bar_label(bars, fmt="%.2f", fontsize=8)
    axes.text(0.98, 0.95, f"limit for the sum {limit('power')} uW", transform=axes.transAxes, ha="right",
              va="top", fontsize=8)
    axes.set_ylabel("average power (uW)")
    axes.grid(axis="y", alpha=0.3)
    return fig


@plot("comp_noise.png")
def comp_noise(runs):
    locked_rows = runs.values("selsar")
    crossing_rows = runs.values("crossings")
    locked = figures(locked_rows, "comparator_noise")
    crossings = figures(crossing_rows, "x_comparator_noise")
    kind = " and ".join(sorted(netlists(locked_rows, "comparator_noise") | netlists(crossing_rows, "x_comparator_noise")))
    names = [where.replace(" temp=85", "") for where, _ in locked + crossings]
    values = [value for _, value in locked + crossings]
    colours = ["tab:blue"] * len(locked) + ["tab:orange"] * len(crossings)
    fig, axes = figure(f"Comparator noise at 85 C, comp_noise bench, estimated from .noise ({kind})")
    axes.bar(range(len(values)), values, color=colours)
    bar = limit("comparator_noise")
    axes.axhline(bar, color="tab:red", linewidth=1, label=f"limit {bar} uV")
    axes.bar(0, 0, color="tab:blue", label="locked corners")
    axes.bar(0, 0, color="tab:orange", label="crossings")
    axes.set_xticks(range(len(values)), names, rotation=45, ha="right", fontsize=7)
    axes.set_ylabel("worse mode (uV rms)")
    axes.legend(fontsize=7, loc="lower right")
    fig.tight_layout()
    return fig


@plot("cdac_array.png")
def cdac_array(runs):
    image = ROOT / "layout" / "cdac_array.png"
    if not image.is_file():
        raise InputError(f"{image} is missing")
    weights = figures(runs.values("cdac_array"), "array_weights")
    worst = max(value for _, value in weights)
    fig, axes = figure(f"cdac_array as drawn; array_weights (extracted): bit error {worst:.3f} LSB at most")
    axes.imshow(mpimg.imread(image))
    axes.set_axis_off()
    return fig


def model_runs(runs):
    """Block figures and population of the model bench at each corner."""
    found = {}
    for corner in CORNERS:
        path = runs.bench("model", corner) / "model_figures.json"
        try:
            record = json.loads(text_of(path))
            found[corner] = (record["typical"], record["corner"], record["comparators_typical"],
                             record["comparators_corner"], record["dies"], int(record["seed"]),
                             record["ladders_typical"], record["ladders_corner"])
        except (ValueError, KeyError, TypeError) as error:
            raise InputError(f"{path} is not a model record: {error}") from error
    return found


def population_die(record, number):
    """Die number of a model bench's population, rebuilt from its block figures and seed."""
    typical, corner, comparators_typical, comparators_corner, dies, seed, ladders_typical, ladders_corner = record
    drawn = population.draws(comparators_typical, comparators_corner, ladders_typical, ladders_corner, len(dies), seed)
    die, _, _ = population.trimmed_die(typical, corner, drawn, number, seed)
    return die


def sine_codes(die):
    """The die's codes for the bench's sine. The bench converts its ramp first, and that draws
    from the die's noise stream, so the ramp is converted here too."""
    metrics.carry_dnl(die)
    die.convert(metrics.ramp())
    return population.Sine().convert(die)


def nominal_die(record):
    typical, corner = record[0], record[1]
    _, code = population.trim(population.build(typical, population.TRIM_USED, dynamic=False))
    return population.build(corner, code)


@plot("model_dnl_inl.png")
def model_dnl_inl(runs):
    found = model_runs(runs)
    worst_corner = max(found, key=lambda corner: max(die["inl_max_lsb"] for die in found[corner][4]))
    record = found[worst_corner]
    fig, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, dpi=DPI, sharex=True)
    upper.set_title(f"Model bench: code-density DNL and INL, nominal die at each corner, "
                    f"{len(record[4])} dies at {worst_corner}", fontsize=9)
    ramp = metrics.ramp()
    # the end codes catch the overrange and have no DNL
    codes = np.arange(1, 1023)
    envelope = []
    for number in range(len(record[4])):
        dnl, inl = metrics.histogram(population_die(record, number).convert(ramp))
        envelope.append((dnl[1:1023], inl[1:1023]))
    for axes, index in ((upper, 0), (lower, 1)):
        stack = np.array([pair[index] for pair in envelope])
        axes.fill_between(codes, np.nanmin(stack, axis=0), np.nanmax(stack, axis=0), color="lightgrey",
                          label=f"population at {worst_corner}")
        for corner, entry in found.items():
            curve = metrics.histogram(nominal_die(entry).convert(ramp))[index][1:1023]
            axes.plot(codes, curve, color=COLOURS[corner], linewidth=0.6, label=f"nominal {corner}")
        axes.grid(alpha=0.3)
    upper.set_ylabel("DNL (LSB)")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    upper.legend(fontsize=6, ncol=4, loc="upper right")
    fig.tight_layout()
    return fig


@plot("model_spectrum.png")
def model_spectrum(runs):
    found = model_runs(runs)
    corner = min(found, key=lambda name: min(die["sndr_db"] for die in found[name][4]))
    dies = found[corner][4]
    worst = min(range(len(dies)), key=lambda index: dies[index]["sndr_db"])
    codes = sine_codes(population_die(found[corner], worst)).astype(float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    full_scale = (1024 / 2) ** 2 * (len(codes) / 2) ** 2
    level = 10 * np.log10(np.maximum(power, 1e-30) / full_scale)
    frequency = np.arange(len(level)) * metrics.RATE / len(codes) / 1e3
    fig, axes = figure(f"Model bench: spectrum of the worst die at {corner} (die {dies[worst]['die']}), "
                       f"SNDR {dies[worst]['sndr_db']:.1f} dB, SFDR {dies[worst]['sfdr_db']:.1f} dB")
    axes.plot(frequency[1:], level[1:], linewidth=0.6)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-130, 5)
    axes.grid(alpha=0.3)
    return fig


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default=ROOT / "build" / "signoff", type=Path,
                        help="folder holding the selsar, crossings and cdac_array runs")
    parser.add_argument("-o", "--out", default=ROOT / "doc" / "img", type=Path)
    parser.add_argument("--power", type=Path, help="run folder of the power bench, if not the one under --signoff")
    parser.add_argument("--only", nargs="+", choices=sorted(PLOTS), help="plots to make")
    args = parser.parse_args(argv)

    runs = Runs(args.signoff, args.power)
    made = []
    try:
        for name in args.only or PLOTS:
            fig = PLOTS[name](runs)
            args.out.mkdir(parents=True, exist_ok=True)
            fig.savefig(args.out / name, dpi=DPI)
            plt.close(fig)
            made.append(name)
    except InputError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    for name in made:
        print(args.out / name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
