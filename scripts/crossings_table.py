#!/usr/bin/env python3
"""Write doc/crossings.rst from a run of signoff/crossings.toml."""

import argparse
import csv
import datetime
import json
import math
import sys
import tomllib
from pathlib import Path

COMMAND = "signoff run signoff/crossings.toml"


class TableError(Exception):
    pass


def read_config(path):
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from error
    corners = config.get("corner", [])
    rows = config.get("spec", [])
    if not corners or not rows:
        raise TableError(f"{path}: no [[corner]] or no [[spec]]")
    drawn = sorted(cell["name"] for cell in config.get("cell", []) if cell.get("layout"))
    return corners, rows, drawn


def read_values(path):
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            needed = {"row", "where", "value", "unit", "netlist"}
            if reader.fieldnames is None or not needed <= set(reader.fieldnames):
                raise TableError(f"{path}: expected the columns {sorted(needed)}")
            values = []
            for line in reader:
                try:
                    value = float(line["value"])
                except (TypeError, ValueError) as error:
                    raise TableError(f"{path}: value {line['value']!r} of {line['row']} is not a number") from error
                if math.isnan(value):
                    raise TableError(f"{path}: {line['row']} at {line['where']} is nan")
                corner, _, condition = line["where"].partition(" ")
                values.append({
                    "row": line["row"],
                    "corner": corner,
                    "condition": condition.strip(),
                    "value": value,
                    "netlist": line["netlist"],
                })
    except OSError as error:
        raise TableError(f"{path}: {error}") from error
    if not values:
        raise TableError(f"{path}: no values")
    return values


def read_report(path):
    try:
        with open(path) as handle:
            report = json.load(handle)
        verdict = report["verdict"]
        items = report["checks"]["spec"]["items"]
        status = {item["name"]: item["status"] for item in items}
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise TableError(f"{path}: {error!r}") from error
    return verdict, status


def misses(value, row):
    if "min" in row and value < row["min"]:
        return True
    return "max" in row and value > row["max"]


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        text = f"at least {row['min']:g}"
    else:
        text = f"at most {row['max']:g}"
    return f"{text} {unit}".strip()


def corner_text(corner):
    passives = corner.get("res", "typ")
    if corner.get("cap", "typ") != passives:
        passives = f"res {passives}, cap {corner.get('cap', 'typ')}"
    return [corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", passives]


def list_table(header, lines, widths=None):
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append("   :widths: " + " ".join(str(width) for width in widths))
    out.append("")
    for line in [header] + lines:
        out.append("   * - " + line[0])
        out.extend("     - " + cell for cell in line[1:])
    out.append("")
    return out


def build(run_dir, config_path):
    run_dir = Path(run_dir)
    corners, rows, drawn = read_config(config_path)
    values = read_values(run_dir / "spec" / "values.csv")
    verdict, status = read_report(run_dir / "report.json")

    names = [corner["name"] for corner in corners]
    known = {row["name"] for row in rows}
    for value in values:
        if value["row"] not in known or value["corner"] not in names:
            raise TableError(f"{value['row']} at {value['corner']} is not in {config_path}")
    stamp = datetime.datetime.fromtimestamp((run_dir / "spec" / "values.csv").stat().st_mtime, datetime.timezone.utc)
    netlists = sorted({value["netlist"] for value in values})
    if drawn:
        netlists.append(f"with {', '.join(drawn)} extracted from its layout")

    figures = []
    missed = 0
    for row in rows:
        conditions = sorted({value["condition"] for value in values if value["row"] == row["name"]}) or [""]
        for condition in conditions:
            label = row["name"] + (f" ({condition})" if condition else "")
            line = [label, limit_text(row)]
            for name in names:
                if "corners" in row and name not in row["corners"]:
                    line.append("not run")
                    continue
                found = [value["value"] for value in values
                         if value["row"] == row["name"] and value["corner"] == name and value["condition"] == condition]
                if not found:
                    line.append("no figure")
                    missed += 1
                    continue
                text = " / ".join(f"{number:.4g}" for number in found)
                if any(misses(number, row) for number in found):
                    text = f"**{text}** miss"
                    missed += 1
                line.append(text)
            line.append(status.get(row["name"], "not run"))
            figures.append(line)

    out = [
        ".. Written by scripts/crossings_table.py from the run below. Do not edit it by hand:",
        "   run `make crossings` to renew it.",
        "",
        "Crossings of the specification's ranges",
        "=======================================",
        "",
        "The locked corners pair fast transistors only with low-resistance passives, and hot only",
        "with fast. The block benches are therefore run again at the crossings below, which",
        "mix the MOS corner, supply, temperature and passive corners the other way round. Each",
        "row holds the specification's limit under a name of its own.",
        "",
        f"Run: ``{COMMAND}``, {stamp:%Y-%m-%d %H:%M} UTC, {' '.join(netlists)}. Verdict: {verdict}.",
        f"Figures that miss their limit or are missing: {missed}.",
        "",
        "Corners",
        "-------",
        "",
    ]
    out += list_table(["Corner", "MOS", "VDD (V)", "Temperature (C)", "res and cap"],
                      [corner_text(corner) for corner in corners])
    out += ["Figures", "-------", "",
            "A miss is printed in bold. A row that names its corners is not run at the others.",
            "The last column is signoff's verdict on the row.", ""]
    out += list_table(["Row", "Limit"] + names + ["Row status"], figures)
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", help="the run's folder, build/signoff/crossings")
    parser.add_argument("--config", default="signoff/crossings.toml")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        text = build(args.run_dir, args.config)
    except TableError as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
