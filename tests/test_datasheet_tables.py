import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet_tables as dt  # noqa: E402


def write_values(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")


def full_run(folder, noise_tt="84.7", noise_hot="92.4", crossing_noise="93.1"):
    """A run in which every characteristic has figures: 1.0 everywhere but the comparator noise."""
    locked, crossing, array = [], [], []
    for _, unit, names, _, _ in dt.CHARACTERISTICS:
        if names[0].startswith("array:"):
            array.append(f"{names[0].split(':')[1]},tt,0.007,{unit},extracted")
            continue
        for corner in ("tt", "ss_cold", "ff_hot"):
            value = {"tt": noise_tt, "ff_hot": noise_hot}.get(corner, "80.0") \
                if names[0] == "comparator_noise" else "1.0"
            locked.append(f"{names[0]},{corner},{value},{unit},schematic")
        if len(names) > 1:
            value = crossing_noise if names[0] == "comparator_noise" else "1.0"
            crossing.append(f"{names[1]},ss_cold_bcs temp=85,{value},{unit},schematic")
    write_values(folder / "selsar" / "spec" / "values.csv", locked)
    write_values(folder / "crossings" / "spec" / "values.csv", crossing)
    write_values(folder / "cdac_array" / "spec" / "values.csv", array)
    for corner, wake in (("tt", "52.3"), ("ss_cold", "67.1"), ("tt_sample_1", "99.5")):
        log = folder / "selsar" / "spec" / "ladder" / corner / "run.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text(f"current_ua = 0.8\ntap_wake_us = {wake}\n")


def noise_row(rows):
    return next(row for row in rows if row[0].startswith("Comparator input noise"))


def test_summary_keeps_the_bound_and_tt():
    assert dt.summary({"tt": 2.0, "ss_cold": 4.0, "ff_hot": 3.0}, {}, "max") == (None, 2.0, 4.0)
    assert [dt.number(value) for value in (2.0, 0.0, 93.1, 0.5236, 1.371, 0.0069, 1.03e-5)] == \
        ["2", "0", "93.1", "0.524", "1.37", "0.0069", "1.0e-05"]
    assert dt.summary({"tt": 60.0, "ss_cold": 57.0}, {"x": 58.0}, "min") == (57.0, 60.0, None)
    assert dt.summary({"tt sample 1": 15.0, "tt sample 2": 17.0}, {}, "both") == (15.0, None, 17.0)


def test_worst_found_in_either_run(tmp_path):
    full_run(tmp_path / "a", noise_hot="92.4", crossing_noise="93.1")
    full_run(tmp_path / "b", noise_hot="95.2", crossing_noise="93.1")
    for folder, worst in ((tmp_path / "a", "93.1"), (tmp_path / "b", "95.2")):
        rows = dt.table_rows(dt.read_values(folder / "selsar/spec/values.csv"),
                             dt.read_values(folder / "crossings/spec/values.csv"), folder / "selsar/spec",
                             dt.read_values(folder / "cdac_array/spec/values.csv"))
        parameter, low, typ, high, unit, source = noise_row(rows)
        assert (low, typ, high) == ("", "84.7", worst)
        assert source.endswith("locked corners and crossings")


def test_wake_up_leaves_mismatch_samples_out(tmp_path):
    full_run(tmp_path)
    rows = dt.table_rows(dt.read_values(tmp_path / "selsar/spec/values.csv"),
                         dt.read_values(tmp_path / "crossings/spec/values.csv"), tmp_path / "selsar/spec",
                         dt.read_values(tmp_path / "cdac_array/spec/values.csv"))
    assert rows[-1][2:4] == ("52.3", "67.1")


def test_main_writes_the_table(tmp_path):
    full_run(tmp_path)
    output = tmp_path / "characteristics.rst"
    assert dt.main(["--runs", str(tmp_path), "-o", str(output)]) == 0
    text = output.read_text()
    assert "Written by scripts/datasheet_tables.py" in text
    assert text.count("   * - ") == len(dt.CHARACTERISTICS) + len(dt.PRINTED) + 1


def test_missing_row_fails(tmp_path):
    full_run(tmp_path)
    path = tmp_path / "selsar/spec/values.csv"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("sndr,")))
    assert dt.main(["--runs", str(tmp_path), "-o", str(tmp_path / "out.rst")]) == 1


def test_garbled_value_fails(tmp_path):
    full_run(tmp_path)
    path = tmp_path / "crossings/spec/values.csv"
    path.write_text(path.read_text().replace("93.1", "9x.1"))
    with pytest.raises(dt.TableError):
        dt.read_values(path)


def test_missing_file_and_log_fail(tmp_path):
    with pytest.raises(dt.TableError):
        dt.read_values(tmp_path / "values.csv")
    full_run(tmp_path)
    (tmp_path / "selsar/spec/ladder/tt/run.log").write_text("current_ua = 0.8\n")
    with pytest.raises(dt.TableError):
        dt.printed_figures(tmp_path / "selsar/spec", "ladder", "tap_wake_us")
