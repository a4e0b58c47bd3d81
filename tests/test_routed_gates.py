import json
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import gates_to_spice  # noqa: E402
import power  # noqa: E402
import selsar_run as sr  # noqa: E402

SPEF = (CASES / "routed_small.spef").read_text()
DEF = (CASES / "routed_small.def").read_text()
LIBRARY = (CASES / "routed_cells.spice").read_text()
PORTS = ["clk", "start", "d1", "d0"]


def small_design():
    """The Yosys JSON of routed_small.v, with the kit cells as Liberty blackboxes."""
    bits = {"clk": 2, "start": 3, "d": [4, 5], "cycle[0]": 6, "net1": 7, "clknet_0_clk": 8}

    def cell(kind, **pins):
        return {"type": kind, "connections": {pin: [bit] for pin, bit in pins.items()}}

    return {"modules": {
        "small": {
            "ports": {"clk": {"direction": "input", "bits": [2]}, "start": {"direction": "input", "bits": [3]},
                      "d": {"direction": "output", "bits": [4, 5]}},
            "netnames": {name: {"hide_name": 0, "bits": bit if isinstance(bit, list) else [bit]}
                         for name, bit in bits.items()},
            "cells": {
                "clkbuf_0_clk": cell("sg13g2_buf_4", A=2, X=8),
                "clkload0": cell("sg13g2_inv_1", A=8),
                "cycle[0]$_DFF_": cell("sg13g2_dfrbpq_1", CLK=8, D=3, Q=6, RESET_B=7),
                "cycle[0]$_DFF__1": cell("sg13g2_tiehi", L_HI=7),
                "output1": cell("sg13g2_buf_1", A=6, X=4),
                "output2": cell("sg13g2_inv_1", A=6, Y=5),
            },
        },
        "sg13g2_inv_1": {"ports": {"A": {"direction": "input", "bits": [2]},
                                   "Y": {"direction": "output", "bits": [3]}}},
    }}


def wires_of(text):
    return {node: float(value) for node, value in re.findall(r"^cw\d+ (\S+) VSS (\S+)$", text, re.MULTILINE)}


def small_spice(spef=SPEF, layout=DEF, design=None):
    return gates_to_spice.to_spice(design or small_design(), "small", gates_to_spice.cell_ports(LIBRARY), PORTS,
                                   gates_to_spice.read_def(layout), gates_to_spice.read_spef(spef),
                                   gates_to_spice.empty_cells(LIBRARY))


# names
@pytest.mark.parametrize("text, expected", [
    ("_000_", ("_000_", None)),
    ("d[1]", ("d", 1)),
    (r"cycle\[0\]", ("cycle[0]", None)),
    (r"a\/b[12]", ("a/b", 12)),
])
def test_layout_names_split_bus_bits_from_escaped_brackets(text, expected):
    assert gates_to_spice.layout_name(text) == expected


def test_empty_cells_are_the_ones_without_devices():
    assert gates_to_spice.empty_cells(LIBRARY) == {"sg13g2_fill_2"}


# parasitics
def test_spef_totals_in_farads():
    nets = gates_to_spice.read_spef(SPEF)
    assert len(nets) == 7
    assert nets[("clk", None)] == pytest.approx(1.0e-15)
    assert nets[("clknet_0_clk", None)] == pytest.approx(5.0e-15)
    assert nets[("cycle[0]", None)] == pytest.approx(0.4e-15)
    assert nets[("d", 0)] == pytest.approx(3.0e-15)
    assert nets[("net1", None)] == 0.0


def test_spef_unit_prefix_is_applied():
    nets = gates_to_spice.read_spef(SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    assert nets[("clknet_0_clk", None)] == pytest.approx(5.0e-18)


@pytest.mark.parametrize("change", [
    ("*C_UNIT 1 PF\n", ""),
    ("*C_UNIT 1 PF", "*C_UNIT 1 KF"),
    ("*SPEF", "SPEF"),
    ("*D_NET *2 0.005", "*D_NET *2 0.010"),
    ("2 *9:A 0.001", "2 *9:A 0.0o1"),
    ("*D_NET *2 0.005", "*D_NET *2 five"),
    ("*7 start\n", ""),
    ("1 *8:X *9:A 20\n2 *8:X *10:CLK 20\n*END", "1 *8:X *9:A 20\n2 *8:X *10:CLK 20"),
    ("*D_NET *7 0.0006", "*D_NET *1 0.0006"),
    ("*4 d[0]", "*4 d[0] extra"),
])
def test_garbled_spef_fails(change):
    old, new = change
    assert old in SPEF
    with pytest.raises(ValueError):
        gates_to_spice.read_spef(SPEF.replace(old, new))


def test_subcircuit_carries_each_net_total_to_ground():
    text = small_spice()
    assert wires_of(text) == pytest.approx({
        "clk": 1.0e-15, "clknet_0_clk": 5.0e-15, "cycle_0_": 0.4e-15, "d0": 3.0e-15, "d1": 0.2e-15,
        "start": 0.6e-15})
    assert "* wires: 7 nets, 0.0102 pF in all, each to VSS" in text
    assert ".subckt small clk start d1 d0 VDD VSS" in text


def test_spef_of_another_netlist_fails():
    with pytest.raises(ValueError, match="not in the netlist"):
        small_spice(spef=SPEF.replace("*6 net1", "*6 net9"))
    design = small_design()
    design["modules"]["small"]["netnames"]["spare"] = {"hide_name": 0, "bits": [9]}
    design["modules"]["small"]["cells"]["output3"] = {"type": "sg13g2_buf_1", "connections": {"A": [6], "X": [9]}}
    with pytest.raises(ValueError):
        small_spice(design=design)


# layout cells
def test_layout_cells_with_devices_join_and_fill_is_left_out():
    text = small_spice()
    assert re.search(r"^xlayout\d+ start VDD VSS sg13g2_antennanp$", text, re.MULTILINE)
    assert re.search(r"^xlayout\d+ VDD VSS sg13g2_decap_4$", text, re.MULTILINE)
    assert "sg13g2_fill_2\n" not in text.split(".subckt")[1]
    assert "left out, as the kit gives them no devices: 1 sg13g2_fill_2" in text
    # the dummy clock load gets a floating output, every other pin its own net
    assert re.search(r"^x\d+ open0 clknet_0_clk VDD VSS sg13g2_inv_1$", text, re.MULTILINE)
    assert re.search(r"^x\d+ cycle_0_ clknet_0_clk start net1 VDD VSS sg13g2_dfrbpq_1$", text, re.MULTILINE)
    assert len(re.findall(r"^x", text, re.MULTILINE)) == 8


@pytest.mark.parametrize("change", [
    ("COMPONENTS 9 ;", "COMPONENTS 10 ;"),
    ("sg13g2_fill_2 + SOURCE", "sg13g2_fill_9 + SOURCE"),
    ("- output1 sg13g2_buf_1", "- output1 sg13g2_buf_4"),
    ("( ANTENNA_1 A ) ", ""),
    ("NETS 7 ;", "NETS 7"),
    ("- d[1] ( PIN d[1] ) ( output2 Y ) + USE SIGNAL ;", "- d[1] ( PIN d[1] ) output2 Y + USE SIGNAL ;"),
])
def test_garbled_or_mismatched_def_fails(change):
    old, new = change
    assert old in DEF
    with pytest.raises(ValueError):
        small_spice(layout=DEF.replace(old, new))


def test_ports_must_be_the_module_ports():
    with pytest.raises(ValueError):
        gates_to_spice.to_spice(small_design(), "small", gates_to_spice.cell_ports(LIBRARY), ["clk", "start", "d0"])


def test_command_fails_on_missing_or_empty_inputs(tmp_path):
    design = tmp_path / "small.json"
    design.write_text(json.dumps(small_design()))
    library = tmp_path / "cells.spice"
    library.write_text(LIBRARY)
    empty = tmp_path / "empty.spef"
    empty.write_text("")
    base = [str(design), "--library", str(library), "--top", "small", "--def", str(CASES / "routed_small.def"),
            "-o", str(tmp_path / "out.spice")]
    assert gates_to_spice.main(base + ["--spef", str(tmp_path / "none.spef")]) == 1
    assert gates_to_spice.main(base + ["--spef", str(empty)]) == 1
    assert not (tmp_path / "out.spice").exists()
    assert gates_to_spice.main(base + ["--spef", str(CASES / "routed_small.spef")]) == 0


# the bench's step, with Yosys and the kit
def test_routed_gates_from_verilog_def_and_spef(tmp_path):
    results = tmp_path / "results"
    results.mkdir()
    for suffix in ("v", "def", "spef"):
        shutil.copy(CASES / f"routed_small.{suffix}", results / f"6_final.{suffix}")
    gates = power.routed_gates(tmp_path, results, top="small", ports=PORTS)
    text = gates.read_text()
    assert text == small_spice(design=json.loads((tmp_path / "small_routed.json").read_text()))
    assert wires_of(text)["clknet_0_clk"] == pytest.approx(5.0e-15)
    assert power.kit_subset("", text).count(".subckt") == 7


def test_routed_gates_fail_without_a_spef(tmp_path):
    results = tmp_path / "results"
    results.mkdir()
    for suffix in ("v", "def"):
        shutil.copy(CASES / f"routed_small.{suffix}", results / f"6_final.{suffix}")
    with pytest.raises(sr.RunError):
        power.routed_gates(tmp_path, results, top="small", ports=PORTS)
