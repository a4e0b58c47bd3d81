#!/usr/bin/env python3
"""Compare the figures and codes of two sets of bench runs and print a Markdown table."""

import argparse
import math
import re
import sys
from pathlib import Path

LOGS = ("run.log", "post.log", "command.log")
FIGURE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)")
CODES = re.compile(r"(.*?\bcodes:)(.*)")
CODE = re.compile(r"(.*?\bcode)\s+([-+]?\d+)\b")


class InputError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise InputError(f"{where}: {text!r} is not a number")
    return value


def read_run(folder, ignore):
    """Return {key: (is_code, text, values)} in the order the keys first appear."""
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        raise InputError(f"{folder} holds none of {', '.join(LOGS)}")
    items, repeats = {}, {}
    for log in logs:
        try:
            lines = log.read_text(errors="replace").splitlines()
        except OSError as error:
            raise InputError(f"{log}: {error}") from error
        for index, line in enumerate(lines, 1):
            where = f"{log}:{index}"
            figure = FIGURE.match(line)
            codes = CODES.match(line)
            code = CODE.match(line)
            if figure:
                name, text = figure.groups()
                if name in ignore:
                    continue
                item = (name.startswith("code_"), text, (number(text, where),))
                if name in items and items[name][2] != item[2]:
                    raise InputError(f"{where}: {name} = {text} differs from {name} = {items[name][1]} before")
                items.setdefault(name, item)
                continue
            if codes:
                prefix, rest = codes.groups()
                values = re.findall(r"[-+]?\d+", rest)
                if not values:
                    raise InputError(f"{where}: no code after {prefix.strip()!r}")
            elif code:
                prefix, values = code[1], [code[2]]
            else:
                continue

            # The same input converted twice in one run is kept as two rows.
            key = "code: " + prefix.strip()
            repeats[key] = repeats.get(key, 0) + 1
            if repeats[key] > 1:
                key = f"{key} ({repeats[key]})"
            items[key] = (True, " ".join(values), tuple(float(int(value)) for value in values))
    return items


def runs_of(side, bench, wanted):
    folder = Path(side) / "spec" / bench
    if not folder.is_dir():
        return None
    runs = {path.name for path in folder.iterdir() if path.is_dir()}
    return runs & set(wanted) if wanted else runs


def change(before, after):
    if len(before) != len(after):
        return math.inf
    worst = 0.0
    for old, new in zip(before, after):
        if old == new:
            continue
        worst = max(worst, math.inf if old == 0 else 100 * abs(new - old) / abs(old))
    return worst


def compare(sides, benches, wanted, ignore, limit):
    rows = ["| Bench | Run | Figure | Before | After | Change (%) |", "|---|---|---|---:|---:|---:|"]
    counts = {"figures": 0, "codes": 0, "moved": 0, "changed": 0}
    for bench in benches:
        found = [runs_of(side, bench, wanted) for side in sides]
        if found == [None, None]:
            raise InputError(f"unknown bench {bench}, spec/{bench} is in neither folder")
        for side, runs in zip(sides, found):
            if runs is None:
                raise InputError(f"{side} has no spec/{bench}")
        if found[0] != found[1]:
            raise InputError(f"{bench} runs differ: only before {sorted(found[0] - found[1])}, "
                             f"only after {sorted(found[1] - found[0])}")
        if not found[0]:
            raise InputError(f"{bench} has no run to compare")
        order = [run for run in wanted if run in found[0]] if wanted else sorted(found[0])

        for run in order:
            before, after = (read_run(Path(side) / "spec" / bench / run, ignore) for side in sides)
            for key in list(before) + [key for key in after if key not in before]:
                is_code = (before.get(key) or after[key])[0]
                counts["codes" if is_code else "figures"] += 1
                cells = [item[1] if item else "missing" for item in (before.get(key), after.get(key))]
                if key in before and key in after:
                    percent = change(before[key][2], after[key][2])
                    miss = before[key][2] != after[key][2] if is_code else percent >= limit
                    text = f"{percent:.2f}"
                else:
                    miss, text = True, ""
                if miss:
                    counts["changed" if is_code else "moved"] += 1
                    text = f"{text} **miss**".strip()
                rows.append(f"| {bench} | {run} | {key} | {cells[0]} | {cells[1]} | {text} |")

    rows += ["", f"{counts['figures']} figures and {counts['codes']} codes compared, "
             f"{counts['moved']} moved by {limit:g}% or more, {counts['changed']} codes changed"]
    return "\n".join(rows), counts["moved"] + counts["changed"]


def names(text):
    return [name.strip() for name in text.split(",") if name.strip()] if text else []


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("before", help="sign-off folder of the reference runs, such as build/signoff/selsar")
    parser.add_argument("after", help="sign-off folder of the runs under test")
    parser.add_argument("--benches", required=True, help="comma-separated benches, in table order")
    parser.add_argument("--runs", default="", help="comma-separated runs, in table order (default all, sorted)")
    parser.add_argument("--ignore", default="", help="comma-separated figure names to leave out")
    parser.add_argument("--limit-pct", type=float, default=2.0, help="largest allowed change of a figure")
    args = parser.parse_args(argv)
    try:
        for side in (args.before, args.after):
            if not Path(side).is_dir():
                raise InputError(f"{side} is not a folder")
        benches = names(args.benches)
        if not benches:
            raise InputError("--benches names no bench")
        table, misses = compare((args.before, args.after), benches, names(args.runs), set(names(args.ignore)),
                                args.limit_pct)
    except InputError as error:
        print(f"side_by_side: {error}", file=sys.stderr)
        return 2

    print(table)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
