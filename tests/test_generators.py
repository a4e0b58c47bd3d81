import json
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import gates_to_spice  # noqa: E402
import gen_cdac_array  # noqa: E402


def test_committed_array_is_the_generator_output():
    assert (ROOT / "spice" / "cdac_array.spice").read_text() == gen_cdac_array.netlist()


def test_array_units_per_bit_and_plate_order():
    text = gen_cdac_array.netlist()
    for bit in range(9):
        units = re.findall(rf"^XC{bit}_\d+ top b{bit} cap_cmim w=3.65u l=3.65u$", text, re.MULTILINE)
        assert len(units) == 2 ** bit
    assert len(re.findall(r"^XCF_\d+ top vss cap_cmim", text, re.MULTILINE)) == gen_cdac_array.FIX_UNITS
    assert " m=" not in text


LIBRARY = """\
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
"""


def design(cells):
    return {"modules": {"top": {
        "ports": {"clk": {"direction": "input", "bits": [2]}, "q": {"direction": "output", "bits": [3, 4]}},
        "netnames": {"mid": {"bits": [5], "hide_name": 0}},
        "cells": cells,
    }}}


def test_gates_follow_the_library_port_order():
    cells = {
        "a": {"type": "sg13g2_nand2_1", "connections": {"A": [2], "B": [5], "Y": [3]}},
        "b": {"type": "sg13g2_dfrbpq_1", "connections": {"CLK": [2], "D": [3], "Q": [4], "RESET_B": [5]}},
    }
    text = gates_to_spice.to_spice(design(cells), "top", gates_to_spice.cell_ports(LIBRARY))
    assert ".subckt top clk q1 q0 VDD VSS" in text
    assert "x0 q0 clk mid VDD VSS sg13g2_nand2_1" in text
    assert "x1 q1 clk q0 mid VDD VSS sg13g2_dfrbpq_1" in text


def test_gates_refuse_unknown_cells_open_pins_and_constants():
    ports = gates_to_spice.cell_ports(LIBRARY)
    with pytest.raises(ValueError):
        gates_to_spice.to_spice(design({"a": {"type": "sg13g2_xor9_1", "connections": {}}}), "top", ports)
    with pytest.raises(ValueError):
        gates_to_spice.to_spice(design({"a": {"type": "sg13g2_nand2_1", "connections": {"A": [2], "Y": [3]}}}),
                                "top", ports)
    with pytest.raises(ValueError):
        gates_to_spice.to_spice(
            design({"a": {"type": "sg13g2_nand2_1", "connections": {"A": ["1"], "B": [5], "Y": [3]}}}), "top", ports)


def test_gates_command_fails_on_a_garbled_file(tmp_path):
    bad = tmp_path / "bad.json"
    bad.write_text("{not json")
    library = tmp_path / "cells.spice"
    library.write_text(LIBRARY)
    assert gates_to_spice.main([str(bad), "--library", str(library), "-o", str(tmp_path / "out.spice")]) == 1
    good = tmp_path / "good.json"
    good.write_text(json.dumps(design({})))
    assert gates_to_spice.main([str(good), "--library", str(library), "--top", "top",
                                "-o", str(tmp_path / "out.spice")]) == 0
