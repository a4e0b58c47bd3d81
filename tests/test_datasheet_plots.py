import shutil
import sys
from pathlib import Path

import matplotlib.image as mpimg
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet_plots as plots  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def runs(tmp_path):
    folder = tmp_path / "signoff"
    shutil.copytree(CASES / "plots_run", folder)
    return folder


def test_every_plot_is_written_at_its_size(runs, tmp_path):
    out = tmp_path / "img"
    assert plots.main(["--signoff", str(runs), "-o", str(out)]) == 0
    for name in plots.PLOTS:
        height, width = mpimg.imread(out / name).shape[:2]
        assert (width, height) == (640, 400)


def test_codes_and_errors_of_a_typed_log():
    codes = plots.read_codes(CASES / "plots_run" / "selsar" / "spec" / "convert" / "tt" / "post.log")
    assert codes[0] == (0.330127, 267, 266)
    assert [code - ideal for _, code, ideal in codes] == [1, 0, -2]


def test_dc8_codes_with_the_model_beside_them(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("vin 0.202197 V: code 5, model 5, ideal 4\nvin 0.697803 V: code 1017, model 1018, ideal 1019\n")
    assert plots.read_codes(log) == [(0.202197, 5, 4), (0.697803, 1017, 1019)]


def test_power_parts_of_a_typed_printout():
    parts = plots.read_printed(CASES / "plots_run" / "selsar" / "spec" / "power" / "tt" / "command.log",
                               ["vdd_uw", "logic_uw", "power_uw"])
    assert parts == {"vdd_uw": 20.0, "logic_uw": 3.0, "power_uw": 24.1}


def test_netlist_kind_names_the_extracted_array(runs):
    assert plots.netlist_kind(runs / "selsar" / "spec" / "convert" / "tt") == "schematic, extracted array"
    (runs / "selsar" / "spec" / "convert" / "tt" / "cells.spice").write_text(".subckt cdac_array top\n.ends\n")
    assert plots.netlist_kind(runs / "selsar" / "spec" / "convert" / "tt") == "schematic"


@pytest.mark.parametrize("missing, plot", [
    ("selsar/spec/power/tt/command.log", "power.png"),
    ("selsar/spec/dc8/ff_hot", "transfer.png"),
    ("crossings/spec/values.csv", "comp_noise.png"),
    ("cdac_array/spec/values.csv", "cdac_array.png"),
    ("selsar/spec/model/ss_cold/model_figures.json", "model_dnl_inl.png"),
    ("selsar/spec/model/ff_hot", "model_spectrum.png"),
])
def test_a_missing_input_fails_and_draws_nothing(runs, tmp_path, capsys, missing, plot):
    path = runs / missing
    shutil.rmtree(path) if path.is_dir() else path.unlink()
    out = tmp_path / "img"
    assert plots.main(["--signoff", str(runs), "-o", str(out), "--only", plot]) == 1
    assert not (out / plot).exists()
    assert "datasheet_plots:" in capsys.readouterr().err


def test_garbled_inputs_fail(runs, tmp_path):
    power_log = runs / "selsar" / "spec" / "power" / "tt" / "command.log"
    power_log.write_text(power_log.read_text().replace("logic_uw = 3.000", "logic_uw = nan"))
    assert plots.main(["--signoff", str(runs), "-o", str(tmp_path), "--only", "power.png"]) == 1

    values = runs / "selsar" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("84.7", "n/a"))
    assert plots.main(["--signoff", str(runs), "-o", str(tmp_path), "--only", "comp_noise.png"]) == 1

    log = runs / "selsar" / "spec" / "convert" / "tt" / "post.log"
    log.write_text("ngspice stopped\n")
    assert plots.main(["--signoff", str(runs), "-o", str(tmp_path), "--only", "code_error.png"]) == 1


def test_model_record_without_its_seed_fails(runs, tmp_path):
    record = runs / "selsar" / "spec" / "model" / "tt" / "model_figures.json"
    record.write_text(record.read_text().replace('"seed"', '"sead"'))
    assert plots.main(["--signoff", str(runs), "-o", str(tmp_path), "--only", "model_spectrum.png"]) == 1


def test_model_die_rebuilt_as_the_bench_ran_it(runs):
    found = plots.model_runs(plots.Runs(runs))
    record = found["tt"]
    dies = record[4]
    for number in (0, 2):
        codes = plots.sine_codes(plots.population_die(record, number))
        assert plots.metrics.sndr_db(codes) == pytest.approx(dies[number]["sndr_db"], abs=1e-6)


def test_power_run_taken_from_its_own_folder(runs, tmp_path):
    moved = tmp_path / "power-run"
    shutil.move(runs / "selsar" / "spec" / "power" / "tt", moved)
    out = tmp_path / "img"
    assert plots.main(["--signoff", str(runs), "-o", str(out), "--only", "power.png"]) == 1
    assert plots.main(["--signoff", str(runs), "--power", str(moved), "-o", str(out), "--only", "power.png"]) == 0
    assert (out / "power.png").is_file()
