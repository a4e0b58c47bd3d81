#!/usr/bin/env python3
"""Write doc/characteristics.rst, the datasheet's table of electrical characteristics, from sign-off runs."""
import argparse
import csv
import re
import sys
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# parameter, unit, rows (locked corners, crossings), figure kept (min, max or both), source
CHARACTERISTICS = [
    ("Code error of the whole converter from power-up", "LSB", ["function_corners"], "max",
     "convert, schematic with extracted array"),
    ("Endpoint error of 8 DC codes, trimmed at tt", "LSB", ["inl_corners"], "max",
     "dc8, schematic with extracted array"),
    ("Midscale DNL after trim, worst die", "LSB", ["midscale_dnl"], "max", "model bench, model"),
    ("SNDR, -1 dBFS sine near 95 kHz, worst die", "dB", ["sndr"], "min", "model bench, model"),
    ("SFDR, -1 dBFS sine near 95 kHz, worst die", "dB", ["sfdr_stretch"], "min", "model bench, model"),
    ("Model against transistors, 8 DC codes", "LSB", ["model_agreement"], "max",
     "dc8, model and schematic with extracted array"),
    ("Power at VDD, VREF and IBIAS with the logic", "uW", ["power"], "max",
     "power, schematic with extracted array"),
    ("Comparator input noise at 85 C, estimated from .noise", "uV rms",
     ["comparator_noise", "x_comparator_noise"], "max", "comp_noise, schematic"),
    ("Trim ladder current from VREF", "uA", ["ladder_current", "x_ladder_current"], "max",
     "ladder, schematic"),
    ("Largest trim step", "LSB", ["trim_step", "x_trim_step"], "max", "ladder, schematic"),
    ("Smallest trim step", "LSB", ["trim_monotonic", "x_trim_monotonic"], "min", "ladder, schematic"),
    ("Trim span, code 0 to 31", "LSB", ["trim_span", "x_trim_span"], "min", "ladder, schematic"),
    ("Ideal trim code of the untrimmed die, 8 mismatch samples at tt", "code", ["trim_window"], "both",
     "midscale, schematic with extracted array"),
    ("Midscale error of a die trimmed at tt, 8 mismatch samples a corner", "LSB", ["trimmed_midscale"],
     "max", "midscale, schematic with extracted array"),
    ("Bottom-plate settling to 0.25 LSB", "ns", ["dac_settling", "x_dac_settling"], "max",
     "dac_settle, schematic with extracted array"),
    ("Held top plate droop over one conversion", "LSB", ["hold_droop", "x_hold_droop"], "max",
     "droop, schematic with extracted array"),
    ("Tap shift over four lower-half conversions", "LSB", ["tap_kick", "x_tap_kick"], "max",
     "tap_kick, schematic with extracted array"),
    ("Preamplifier tail VDS, inputs at 0.45 V", "mV", ["tail_headroom", "x_tail_headroom"], "min",
     "comp_headroom, schematic"),
    ("Largest terminal-pair voltage of the bootstrap's devices", "V", ["soa", "x_soa"], "max",
     "soa, schematic"),
    ("Clock cycles between DONE pulses", "cycles", ["conversion_cycles"], "both",
     "convert, schematic with extracted array"),
    ("Code error of three conversions from the operating point", "LSB", ["sim_function"], "max",
     "sim, schematic with extracted array"),
    ("Code error of two conversions after a 10 ms idle", "LSB", ["idle_wake"], "max",
     "idle, schematic with extracted array"),
    ("Sampling switch control through the idle", "V", ["idle_switch_open"], "max",
     "idle, schematic with extracted array"),
    ("Largest trim step, 8 mismatch samples", "LSB", ["trim_step_mismatch"], "max", "ladder, schematic"),
    ("Smallest trim step, 8 mismatch samples", "LSB", ["trim_monotonic_mismatch"], "min", "ladder, schematic"),
    ("Second harmonic of held values, 95 kHz sine", "uV rms", ["sampling_hd2_stretch"], "max",
     "track, schematic with extracted array"),
    ("Largest bit-weight error of the drawn array", "LSB", ["array:array_weights"], "max",
     "array_weights, extracted array"),
    ("Logic bench failures", "failures", ["logic_bench"], "max", "logic, RTL in Verilator"),
    ("Outputs unknown after the first edge with START low", "outputs", ["logic_reset"], "max",
     "logic, RTL in Icarus"),
    ("Routing violations of the controller", "violations", ["flow_routing"], "max",
     "flow, routed controller"),
    ("Worst setup slack, slow and fast Liberty, 5% derate", "ns", ["flow_setup"], "min",
     "flow, routed controller"),
    ("Worst hold slack, slow and fast Liberty, 5% derate", "ns", ["flow_hold"], "min",
     "flow, routed controller"),
]

# figures printed by a deck that no row holds: bench, figure, parameter, unit
PRINTED = [
    ("ladder", "tap_wake_us", "Tap wake-up to 0.25 LSB after power-up or a TRIM change", "us"),
]


class TableError(Exception):
    pass


def read_values(path):
    """Rows of a values.csv as {row: {where: value}}; every line must parse."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path} has no row, where and value columns")
        for line in reader:
            if line["value"] in ("", None):
                continue
            try:
                value = float(line["value"])
            except ValueError as error:
                raise TableError(f"{path}: unreadable value {line['value']!r} in row {line['row']}") from error
            values.setdefault(line["row"], {})[line["where"]] = value
    return values


def printed_figures(spec_folder, bench, figure):
    """{corner: value} of one printed figure over a bench's nominal run logs (mismatch samples left out)."""
    found = {}
    for log in sorted(Path(spec_folder, bench).glob("*/run.log")):
        if "_sample_" in log.parent.name:
            continue
        match = re.search(rf"^{figure}\s*=\s*(\S+)", log.read_text(), re.MULTILINE)
        if not match:
            raise TableError(f"{log} prints no {figure}")
        found[log.parent.name] = float(match.group(1))
    if not found:
        raise TableError(f"no run logs of {bench} under {spec_folder}")
    return found


def corner_name(where):
    """The corner of a values.csv 'where' field ('ff_hot temp=85', 'tt sample 3')."""
    return where.split()[0]


def summary(locked, crossing, keep):
    """(min, typ, max) of one characteristic over the locked corners and the crossings.

    Typ is the tt value of the locked run (the worst of its mismatch samples), and a bound
    that the row does not keep is None.
    """
    values = list(locked.values()) + list(crossing.values())
    if not values:
        raise TableError("no figures")
    typical = [value for where, value in locked.items() if corner_name(where) == "tt"]
    if not typical or (keep == "both" and len(typical) > 1):
        typ = None
    else:
        typ = max(typical) if keep == "max" else min(typical)
    low = min(values) if keep in ("min", "both") else None
    high = max(values) if keep in ("max", "both") else None
    return low, typ, high


def number(value):
    if value is None:
        return ""
    if value == int(value) and abs(value) < 1000:
        return f"{int(value)}"
    magnitude = abs(value)
    if magnitude >= 100:
        return f"{value:.0f}"
    if magnitude >= 10:
        return f"{value:.1f}"
    if magnitude >= 0.01:
        return f"{value:.3g}" if magnitude < 1 else f"{value:.2f}"
    if magnitude >= 0.001:
        return f"{value:.2g}"
    return f"{value:.1e}"


def table_rows(selsar, crossings, spec_folder, array=None):
    rows = []
    for parameter, unit, names, keep, source in CHARACTERISTICS:
        if names[0].startswith("array:"):
            locked = (array or {}).get(names[0].split(":", 1)[1], {})
        else:
            locked = selsar.get(names[0], {})
        crossing = crossings.get(names[1], {}) if len(names) > 1 else {}
        if not locked:
            raise TableError(f"no figures for {names[0]}")
        if len(names) > 1 and not crossing:
            raise TableError(f"no figures for {names[1]}")
        low, typ, high = summary(locked, crossing, keep)
        corners = "locked corners and crossings" if crossing else "locked corners"
        if {corner_name(where) for where in locked} == {"tt"}:
            corners = "tt"
        rows.append((parameter, number(low), number(typ), number(high), unit, f"{source}, {corners}"))
    for bench, figure, parameter, unit in PRINTED:
        found = printed_figures(spec_folder, bench, figure)
        typical = found.get("tt")
        rows.append((parameter, "", number(typical), number(max(found.values())), unit,
                     f"{bench}, schematic, locked corners"))
    return rows


def render(rows, run_note):
    lines = [
        ".. Written by scripts/datasheet_tables.py from the runs below. Do not edit it by hand:",
        "   run `make datasheet` to renew it.",
        "",
        run_note,
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Parameter",
        "     - Min",
        "     - Typ",
        "     - Max",
        "     - Unit",
        "     - Run and source",
    ]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=str(ROOT / "build" / "signoff"),
                        help="folder holding the sign-off runs selsar/, crossings/ and cdac_array/")
    parser.add_argument("-o", "--output", default=str(ROOT / "doc" / "characteristics.rst"))
    parser.add_argument("--note", help="line naming the run, printed above the table")
    args = parser.parse_args(argv)
    runs = Path(args.runs)
    try:
        selsar = read_values(runs / "selsar" / "spec" / "values.csv")
        crossings = read_values(runs / "crossings" / "spec" / "values.csv")
        array = read_values(runs / "cdac_array" / "spec" / "values.csv")
        rows = table_rows(selsar, crossings, runs / "selsar" / "spec", array)
    except (TableError, OSError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    stamp = datetime.fromtimestamp((runs / "selsar" / "spec" / "values.csv").stat().st_mtime, timezone.utc)
    note = args.note or (f"Runs: ``signoff run`` of signoff/selsar.toml and signoff/crossings.toml, "
                         f"{stamp:%Y-%m-%d %H:%M} UTC.")
    Path(args.output).write_text(render(rows, note))
    return 0


if __name__ == "__main__":
    sys.exit(main())
