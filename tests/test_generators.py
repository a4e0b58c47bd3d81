import json
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import gates_to_spice  # noqa: E402
import gen_cdac_array  # noqa: E402
import gen_ref_history  # noqa: E402


def test_committed_array_is_the_generator_output():
    assert (ROOT / "spice" / "cdac_array.spice").read_text() == gen_cdac_array.netlist()


def test_array_units_per_bit_and_plate_order():
    text = gen_cdac_array.netlist()
    for bit in range(9):
        units = re.findall(rf"^XC{bit}_\d+ top b{bit} cap_cmim w=3.65u l=3.65u$", text, re.MULTILINE)
        assert len(units) == 2 ** bit
    assert len(re.findall(r"^XCF_\d+ top vss cap_cmim", text, re.MULTILINE)) == gen_cdac_array.FIX_UNITS
    assert " m=" not in text


def test_committed_history_drive_is_the_generator_output():
    assert (ROOT / "benches" / "ref_history_drive.inc").read_text() == gen_ref_history.text()


def test_history_conversions_start_back_to_back_then_after_idles():
    assert gen_ref_history.starts(3, 2, 17) == [1, 15, 29, 29 + 14 + 17, 29 + 2 * (14 + 17)]


def levels_after(changes, initial, edge):
    """A signal's level just after the given edge."""
    level = initial
    for at, new in changes:
        if at <= edge:
            level = new
    return level


def test_history_drive_follows_the_controller_in_the_lower_half():
    first = 15
    initial, changes = gen_ref_history.schedule([1, first])
    refsel = [levels_after(changes["refsel"], initial["refsel"], first + cycle - 1) for cycle in range(1, 15)]
    # VREF for tracking and the MSB, the tap from cycle 5 to cycle 14
    assert refsel == [1] * 4 + [0] * 10
    sample = [levels_after(changes["sample"], initial["sample"], first + cycle - 1) for cycle in range(1, 15)]
    assert sample == [1] * 3 + [0] * 11
    # bit 8 tried in cycle 5 and given back, bit 7 tried in cycle 6 and kept
    dac8 = [levels_after(changes["dac8"], initial["dac8"], first + cycle - 1) for cycle in range(1, 15)]
    dac7 = [levels_after(changes["dac7"], initial["dac7"], first + cycle - 1) for cycle in range(1, 15)]
    assert dac8 == [0] * 4 + [1] + [0] * 9
    assert dac7 == [0] * 5 + [1] * 9
    # idle after the last conversion: REFSEL back on VREF and every plate released
    assert levels_after(changes["refsel"], initial["refsel"], first + 14) == 1
    assert levels_after(changes["dac0"], initial["dac0"], first + 14) == 0


def test_history_drive_idles_between_spaced_conversions():
    edges = [1, 15, 15 + 14 + 17]
    initial, changes = gen_ref_history.schedule(edges)
    for edge in range(29, 46):
        assert levels_after(changes["refsel"], initial["refsel"], edge) == 1
        assert levels_after(changes["sample"], initial["sample"], edge) == 0
        assert levels_after(changes["dac1"], initial["dac1"], edge) == 0
    # the back-to-back pair runs straight on, with REFSEL low through its cycle 14
    assert levels_after(changes["refsel"], initial["refsel"], 14) == 0
    assert levels_after(changes["refsel"], initial["refsel"], 46) == 1
    assert levels_after(changes["refsel"], initial["refsel"], 46 + 4) == 0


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
