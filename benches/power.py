#!/usr/bin/env python3
"""power: whole converter at typical with the controller as kit gates on transistors."""
import os
import re
import sys
from pathlib import Path

import selsar_run as sr
from sim import NOMINAL_TRIM

GATES = sr.ROOT / "build" / "logic" / "sar_logic_gates.spice"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
INPUTS = [300, 800, 100]

GATE_LOGIC = """\
.include {kit_cells}
.include {gates}
.include {root}/spice/selsar_gates.spice
"""


def kit_subset(netlist_text):
    """The kit's gate cells that the controller uses and the bench netlist does not hold."""
    have = set(re.findall(r"^\.subckt\s+(\S+)", netlist_text, re.MULTILINE | re.IGNORECASE))
    need = set(re.findall(r"\s(sg13g2_\w+)\s*$", GATES.read_text(), re.MULTILINE)) - have
    chosen = {
        match.group(1): match.group(0)
        for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", KIT_CELLS.read_text(),
                                 re.MULTILINE | re.DOTALL)
        if match.group(1) in need
    }
    missing = need - set(chosen)
    if missing:
        raise sr.RunError(f"kit cells not found: {', '.join(sorted(missing))}")
    return "\n".join(chosen.values()) + "\n"


def main():
    folder, header, netlist = sr.bench_inputs()
    try:
        if not GATES.exists():
            raise sr.RunError(f"{GATES} is missing; run make logic")
        (folder / "kit_cells.spice").write_text(kit_subset(Path(netlist).read_text()))
        values = [0.2 + (code + 0.5) * sr.LSB for code in INPUTS]

        logic = GATE_LOGIC.format(kit_cells=folder / "kit_cells.spice", gates=GATES, root=sr.ROOT)
        log, rows = sr.conversions(folder, header, netlist, values, NOMINAL_TRIM, deck="power", logic=logic)
        parts = {name: sr.measured(log, name) for name in ("supply_uw", "vref_uw", "ibias_uw", "total_uw")}
    except (sr.RunError, sr.convert_post.WaveformError, KeyError, OSError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    for vin, code, ideal in rows:
        print(f"vin {vin:.6f} V: code {code}, ideal {ideal}")
    for name in ("supply_uw", "vref_uw", "ibias_uw"):
        print(f"{name} = {parts[name]:.3f}")
    print(f"power_uw = {parts['total_uw']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
