import os
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import crossings_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CONFIG = CASES / "crossings.toml"
# 2026-12-20 10:00 UTC
STAMP = 1797760800


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "crossings"
    shutil.copytree(CASES / "crossings_run", folder)
    os.utime(folder / "spec" / "values.csv", (STAMP, STAMP))
    return folder


def figure_lines(text):
    """Each row of the figures table as its list of cells."""
    table = text.split("Figures\n-------")[1]
    rows = []
    for line in table.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - ") and rows:
            rows[-1].append(line[7:])
    return rows


def test_known_table(run):
    text = crossings_table.build(run, CONFIG)
    assert text.startswith(".. Written by scripts/crossings_table.py")
    assert "``signoff run signoff/crossings.toml``, 2026-12-20 10:00 UTC, schematic. Verdict: FAIL." in text
    assert "Figures that miss their limit or are missing: 3." in text

    rows = figure_lines(text)
    assert rows[0] == ["Row", "Limit", "ss_hot_low", "ff_cold_high_bcs", "Row status"]
    assert rows[1] == ["x_comparator_noise (temp=85)", "at most 120 uV", "101.5", "**127.6** miss", "fail"]
    assert rows[2] == ["x_tail_headroom", "at least 100 mV", "**96.2** miss", "363", "fail"]
    assert rows[3] == ["x_tap_kick", "at most 0.25 LSB", "not run", "0.212", "pass"]
    assert rows[4] == ["x_ladder_current", "at most 1 uA", "0.824", "no figure", "fail"]


def test_corner_table(run):
    text = crossings_table.build(run, CONFIG)
    corners = text.split("Corners\n-------")[1].split("Figures")[0]
    assert "   * - ff_cold_high_bcs\n     - ff\n     - 1.32\n     - -40\n     - bcs" in corners
    assert "   * - ss_hot_low\n     - ss\n     - 1.08\n     - 85\n     - typ" in corners


@pytest.mark.parametrize("value, row, expected", [
    (121.0, {"max": 120}, True),
    (119.0, {"max": 120}, False),
    (99.0, {"min": 100}, True),
    (101.0, {"min": 100}, False),
    (0.79, {"min": 0.8, "max": 1.2}, True),
    (1.21, {"min": 0.8, "max": 1.2}, True),
    (1.0, {"min": 0.8, "max": 1.2}, False),
])
def test_misses(value, row, expected):
    assert crossings_table.misses(value, row) is expected


def test_writes_file(run, tmp_path):
    output = tmp_path / "crossings.rst"
    assert crossings_table.main([str(run), "--config", str(CONFIG), "-o", str(output)]) == 0
    assert "x_tail_headroom" in output.read_text()


def test_missing_report_fails(run, tmp_path):
    (run / "report.json").unlink()
    assert crossings_table.main([str(run), "--config", str(CONFIG), "-o", str(tmp_path / "out.rst")]) == 1
    assert not (tmp_path / "out.rst").exists()


def test_missing_values_fails(run, tmp_path):
    (run / "spec" / "values.csv").unlink()
    assert crossings_table.main([str(run), "--config", str(CONFIG), "-o", str(tmp_path / "out.rst")]) == 1


@pytest.mark.parametrize("content", [
    "row,where,value,unit,netlist\nx_tail_headroom,ss_hot_low,lots,mV,schematic\n",
    "row,where,value,unit,netlist\nx_tail_headroom,ss_hot_low,nan,mV,schematic\n",
    "row,corner,figure\nx_tail_headroom,ss_hot_low,96.2\n",
    "row,where,value,unit,netlist\n",
    "row,where,value,unit,netlist\nx_tail_headroom,tt,96.2,mV,schematic\n",
    "row,where,value,unit,netlist\nx_unknown,ss_hot_low,96.2,mV,schematic\n",
])
def test_garbled_values_fail(run, content):
    (run / "spec" / "values.csv").write_text(content)
    with pytest.raises(crossings_table.TableError):
        crossings_table.build(run, CONFIG)


def test_garbled_report_fails(run):
    (run / "report.json").write_text('{"verdict": "PASS", "checks": {}}')
    with pytest.raises(crossings_table.TableError):
        crossings_table.build(run, CONFIG)
    (run / "report.json").write_text("{not json")
    with pytest.raises(crossings_table.TableError):
        crossings_table.build(run, CONFIG)
