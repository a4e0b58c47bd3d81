#!/usr/bin/env python3
"""power: whole converter at typical with the controller as kit gates on transistors."""
import os
import re
import sys
from pathlib import Path

import selsar_run as sr

GATES = sr.ROOT / "build" / "logic" / "sar_logic_gates.spice"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CONVERSIONS = 3

POWER = """\
* power: three conversions, power averaged over the last two
{header}
* With the default gmin and abstol the gate-level run stopped on a clock edge
* ('timestep too small' in the isolated well's diode).
.options gmin=1e-15 abstol=1e-14
.include {netlist}
.include {kit_cells}
.include {root}/spice/selsar_core.spice
.include {gates}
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
xcore vin vref ibias clk start trim4 trim3 trim2 trim1 trim0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done
+ lg_clk lg_start lg_comp lg_sample lg_refsel
+ lg_dac8 lg_dac7 lg_dac6 lg_dac5 lg_dac4 lg_dac3 lg_dac2 lg_dac1 lg_dac0
+ lg_d9 lg_d8 lg_d7 lg_d6 lg_d5 lg_d4 lg_d3 lg_d2 lg_d1 lg_d0 lg_done
+ vdd 0 selsar_core
xlogic lg_clk lg_start lg_comp lg_sample lg_refsel
+ lg_dac8 lg_dac7 lg_dac6 lg_dac5 lg_dac4 lg_dac3 lg_dac2 lg_dac1 lg_dac0
+ lg_d9 lg_d8 lg_d7 lg_d6 lg_d5 lg_d4 lg_d3 lg_d2 lg_d1 lg_d0 lg_done
+ vdd 0 sar_logic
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
save v(vdd) i(vdd) v(vref) i(vref_src) v(ibias) v(done) v(clk)
+ v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
run
let supply = -1e6*v(vdd)*i(vdd)
let reference = -1e6*v(vref)*i(vref_src)
* 1 uA flows into the pin, so its power in uW equals the pin voltage
let bias = v(ibias)
meas tran supply_uw avg supply from={start} to={stop}
meas tran vref_uw avg reference from={start} to={stop}
meas tran ibias_v avg bias from={start} to={stop}
let ibias_uw = ibias_v
echo "ibias_uw = $&ibias_uw"
let total = supply_uw + vref_uw + ibias_uw
echo "total_uw = $&total"
.endc
.end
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
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    sr.write_spiceinit(folder)
    try:
        if not GATES.exists():
            raise sr.RunError(f"{GATES} is missing; run make logic")
        (folder / "kit_cells.spice").write_text(kit_subset(netlist.read_text()))
        values = [0.2 + 300.5 * sr.LSB, 0.2 + 800.5 * sr.LSB, 0.2 + 100.5 * sr.LSB]
        start = sr.edge(1) + 14 * sr.PERIOD
        stop = sr.edge(1) + 14 * sr.PERIOD * CONVERSIONS
        deck = POWER.format(
            header=header, netlist=netlist, kit_cells=folder / "kit_cells.spice", root=sr.ROOT, gates=GATES,
            period=f"{sr.PERIOD:.9e}", trim=sr.trim_sources(16), vin=sr.input_source(values),
            start=f"{start:.6e}", stop=f"{stop:.6e}",
        )
        log = sr.run_deck(folder, "power", deck, minutes=25)
        parts = {name: sr.measured(log, name) for name in ("supply_uw", "vref_uw", "ibias_uw", "total_uw")}
    except (sr.RunError, KeyError, OSError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    for name in ("supply_uw", "vref_uw", "ibias_uw"):
        print(f"{name} = {parts[name]:.3f}")
    print(f"power_uw = {parts['total_uw']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
