import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import selsar_run as sr  # noqa: E402

HEADER = """* ss_cold
.lib /kit/cornerMOSlv.lib mos_ss_mismatch
.lib /kit/cornerMOShv.lib mos_ss_mismatch
.lib /kit/cornerRES.lib res_wcs_mismatch
.lib /kit/cornerCAP.lib cap_wcs
.lib /kit/cornerHBT.lib hbt_wcs
.lib /kit/cornerDIO.lib dio_ss
.option seed=7
.temp -40
.param vdd=1.08
.param vref=0.45
"""


def test_typical_header_moves_every_corner_line():
    text = sr.typical_header(HEADER)
    assert "mos_tt_mismatch" in text and "mos_ss" not in text
    assert "res_typ_mismatch" in text and "cap_typ" in text and "hbt_typ" in text and "dio_tt" in text
    assert ".temp 27" in text and ".param vdd=1.2" in text
    assert ".option seed=7" in text and ".param vref=0.45" in text


def test_typical_header_refuses_a_garbled_header():
    with pytest.raises(sr.RunError):
        sr.typical_header(HEADER.replace(".temp -40\n", ""))
    with pytest.raises(sr.RunError):
        sr.typical_header("* nothing here\n")


def test_endpoint_line_known_bow():
    lsb = sr.LSB
    values = [0.2 + (code + 0.5) * lsb for code in (0, 256, 512, 768, 1023)]
    straight = [0, 256, 512, 768, 1023]
    assert sr.endpoint_error(values, straight) == pytest.approx(0, abs=0.01)
    bowed = [0, 258, 515, 770, 1023]
    assert sr.endpoint_error(values, bowed) == pytest.approx(3, abs=0.01)
    dipped = [0, 254, 509, 766, 1023]
    assert sr.endpoint_error(values, dipped) == pytest.approx(3, abs=0.01)


def test_endpoint_line_ignores_gain_and_offset():
    values = [0.2 + code * sr.LSB for code in (10, 300, 600, 900)]
    scaled = [20 + 2 * code for code in (10, 300, 600, 900)]
    assert sr.endpoint_error(values, scaled) == pytest.approx(0, abs=1e-9)


def test_endpoint_line_worst_in_either_order():
    values = [0.2 + code * sr.LSB for code in (0, 100, 200, 300)]
    assert sr.endpoint_error(values, [0, 102, 199, 300]) == pytest.approx(2, abs=1e-9)
    assert sr.endpoint_error(values, [0, 99, 202, 300]) == pytest.approx(2, abs=1e-9)
    assert sr.endpoint_error(values[::-1], [300, 202, 99, 0]) == pytest.approx(2, abs=1e-9)


def test_endpoint_line_refuses_bad_input():
    with pytest.raises(sr.RunError):
        sr.endpoint_error([0.3, 0.4], [200, 400])
    with pytest.raises(sr.RunError):
        sr.endpoint_error([0.3, 0.4, 0.5], [200, 400])
    with pytest.raises(sr.RunError):
        sr.endpoint_error([0.3, 0.4, 0.5], [300, 300, 300])


def test_trim_sources_bits():
    text = sr.trim_sources(22)
    assert "vtrim4 trim4 0 {vdd}" in text and "vtrim0 trim0 0 0" in text
    assert "vtrim1 trim1 0 {vdd}" in text and "vtrim3 trim3 0 0" in text
    with pytest.raises(sr.RunError):
        sr.trim_sources(32)


def test_input_source_moves_after_each_sampling_instant():
    text = sr.input_source([0.3, 0.6, 0.45])
    assert text.startswith("vin_src vin_src 0 pwl(0 0.3000000")
    assert "{edge0 + 3*tcyc + 20n} 0.3000000 {edge0 + 3*tcyc + 20n + 10n} 0.6000000" in text
    assert "{edge0 + 17*tcyc + 20n} 0.6000000 {edge0 + 17*tcyc + 20n + 10n} 0.4500000" in text


def test_run_file_carries_corner_circuit_trim_and_inputs():
    text = sr.run_file(HEADER, "/run/cells.spice", 22, [0.3, 0.6])
    assert text.startswith(HEADER.rstrip())
    assert ".include /run/cells.spice" in text and "sar_cosim.so" in text
    assert ".param trim=22" in text and ".param conversions=2" in text and "vin_src" in text
    ladder_only = sr.run_file(HEADER, "/run/cells.spice", 3)
    assert "conversions" not in ladder_only and "vin_src" not in ladder_only
    for bad in (32, -1, 15.5):
        with pytest.raises(sr.RunError):
            sr.run_file(HEADER, "/run/cells.spice", bad)


def test_header_vdd_reads_the_corner_supply():
    assert sr.header_vdd(HEADER) == pytest.approx(1.08)
    with pytest.raises(sr.RunError):
        sr.header_vdd(HEADER.replace(".param vdd=1.08\n", ""))


def test_measured_reads_a_value_and_fails_without_one():
    log = "top_held            =  4.493e-01\n"
    assert sr.measured(log, "top_held") == pytest.approx(0.4493)
    with pytest.raises(sr.RunError):
        sr.measured(log, "tap")


def test_log_failures_void_a_run_and_stepping_notes_do_not():
    log = "\n".join([
        "Warning: Dynamic gmin stepping failed",
        "Warning: source stepping failed",
        "Note: Dynamic gmin stepping completed",
        "top_held            =  4.493e-01",
    ])
    assert sr.failures(log) == []
    for line in ("Error: measure  tap  when(WHEN) : out of interval",
                 "doAnalyses: TRAN:  Timestep too small; time = 5e-06",
                 "Note: Transient op started",
                 "run simulation(s) aborted"):
        assert sr.failures(log + "\n" + line) == [line]


def test_bench_inputs_read_the_run_and_fail_without_it(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    monkeypatch.setattr(sr, "SHARED_RUNS", None)
    folder, header, netlist = sr.bench_inputs()
    assert folder == tmp_path and header == HEADER and netlist == "/run/cells.spice"
    assert sr.SHARED_RUNS == tmp_path.parent / ".shared_runs"
    assert "osdi /nokit/" in (tmp_path / ".spiceinit").read_text()
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(KeyError):
        sr.bench_inputs()


def test_nearest_code_rounds_and_holds_the_range():
    assert sr.nearest_code(15.49) == 15 and sr.nearest_code(15.51) == 16
    assert sr.nearest_code(-2.3) == 0 and sr.nearest_code(40.0) == 31


def test_parallel_gives_results_in_task_order():
    import time

    def slow(value, seconds):
        time.sleep(seconds)
        return value

    assert sr.parallel(lambda: slow("first", 0.2), lambda: slow("second", 0.0)) == ["first", "second"]
    assert sr.parallel(lambda: slow("first", 0.0), lambda: slow("second", 0.2)) == ["first", "second"]


def test_parallel_passes_a_failure_on():
    def fails():
        raise sr.RunError("stopped")

    with pytest.raises(sr.RunError, match="stopped"):
        sr.parallel(lambda: 1, fails)


def test_nested_tasks_run_no_more_simulations_than_cores(tmp_path, monkeypatch):
    import subprocess
    import threading
    import time

    lock = threading.Lock()
    running = {"now": 0, "most": 0}

    def fake_ngspice(command, cwd, **options):
        with lock:
            running["now"] += 1
            running["most"] = max(running["most"], running["now"])
        time.sleep(0.05)
        with lock:
            running["now"] -= 1
        return subprocess.CompletedProcess(command, 0, "done\n", "")

    monkeypatch.setattr(sr.subprocess, "run", fake_ngspice)
    cores = sr.CORES
    deck = lambda index: (lambda: sr.run_deck(sr.run_folder(tmp_path, f"run{index}"), "deck", "* deck\n"))
    groups = [lambda first=first: sr.parallel(*[deck(first + index) for index in range(cores)])
              for first in range(0, 3 * cores, cores)]
    assert len(sum(sr.parallel(*groups), [])) == 3 * cores
    assert running["most"] == cores


@pytest.mark.parametrize("status", [0, 1])
def test_cpu_line_follows_the_bench(capsys, status):
    assert sr.run_main(lambda: print("figure = 2") or status) == status
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "figure = 2"
    assert lines[-1].startswith("cpu_seconds: ") and float(lines[-1].split()[1]) > 0


def test_cpu_line_printed_when_a_bench_crashes(capsys):
    def crashes():
        raise ValueError("garbled")

    with pytest.raises(ValueError):
        sr.run_main(crashes)
    assert capsys.readouterr().out.startswith("cpu_seconds: ")


@pytest.fixture
def shared(tmp_path, monkeypatch):
    """A store for shared runs and a fake ngspice that counts its runs and writes a file."""
    monkeypatch.setattr(sr, "SHARED_RUNS", tmp_path / ".shared_runs")
    monkeypatch.setattr(sr, "SHARED_COUNT", {"run": 0, "shared": 0})
    calls = []

    def fake_ngspice(command, cwd, **options):
        import subprocess
        text = (Path(cwd) / command[-1]).read_text()
        calls.append(cwd)
        (Path(cwd) / "wave.dat").write_text(f"wave of {len(calls)}\n")
        status = 1 if "fail" in text else 0
        return subprocess.CompletedProcess(command, status, f"value = {len(calls)}\n", "")

    monkeypatch.setattr(sr.subprocess, "run", fake_ngspice)
    return calls


def deck_with(title, include, extra=""):
    return f"* {title}\n.include {include}\nr1 a 0 1k\n{extra}.end\n"


def test_normal_text_drops_comments_and_reads_paths_by_content(tmp_path):
    first, second, other = tmp_path / "a.spice", tmp_path / "b.spice", tmp_path / "c.spice"
    first.write_text("* cells at tt\nr1 a 0 1k\n")
    second.write_text("* cells at ss_cold\nr1 a 0 1k\n")
    other.write_text("r1 a 0 2k\n")
    same = sr.normal_text(deck_with("tt", first)) == sr.normal_text(deck_with("ss_cold", second))
    assert same
    assert sr.normal_text(deck_with("tt", first)) != sr.normal_text(deck_with("tt", other))
    # a missing file is kept by its path, and expressions with a slash are left alone
    assert "/nofile.spice" in sr.normal_text(".include /nofile.spice\n.param x={tcyc/2}\n")
    assert "{tcyc/2}" in sr.normal_text(".param x={tcyc/2}\n")


def test_shared_run_takes_a_run_with_the_same_inputs(tmp_path, shared):
    cells_a, cells_b = tmp_path / "tt_cells.spice", tmp_path / "ss_cells.spice"
    cells_a.write_text("r9 b 0 1\n")
    cells_b.write_text("r9 b 0 1\n")
    first = sr.run_deck(sr.run_folder(tmp_path, "tt"), "typical", deck_with("tt", cells_a))
    second = sr.run_deck(sr.run_folder(tmp_path, "ss"), "typical", deck_with("ss_cold", cells_b))
    assert first == second == "value = 1\n" and len(shared) == 1
    assert (tmp_path / "ss" / "wave.dat").read_text() == "wave of 1\n"
    assert (tmp_path / "ss" / "typical.log").read_text() == "value = 1\n"
    assert "tt/typical.sp" in (tmp_path / "ss" / sr.SHARED_NOTE).read_text()
    # a changed element, a changed included file or a changed file in the folder runs again
    sr.run_deck(sr.run_folder(tmp_path, "r2"), "typical", deck_with("tt", cells_a, "r2 a 0 5\n"))
    cells_b.write_text("r9 b 0 2\n")
    sr.run_deck(sr.run_folder(tmp_path, "cells"), "typical", deck_with("tt", cells_b))
    folder = sr.run_folder(tmp_path, "input")
    (folder / "run.spice").write_text(".param trim=17\n")
    sr.run_deck(folder, "typical", deck_with("tt", cells_a))
    assert len(shared) == 4 and sr.SHARED_COUNT == {"run": 4, "shared": 1}


def test_shared_run_keeps_no_failed_run(tmp_path, shared):
    for name in ("one", "two"):
        with pytest.raises(sr.RunError, match="exit 1"):
            sr.run_deck(sr.run_folder(tmp_path, name), "deck", deck_with("tt", "/none", "* fail\nfail\n"))
    assert len(shared) == 2
    assert not [path for path in sr.SHARED_RUNS.iterdir() if path.is_dir()]


def test_stored_run_without_its_log_fails(tmp_path, shared):
    sr.run_deck(sr.run_folder(tmp_path, "tt"), "deck", deck_with("tt", "/none"))
    (stored,) = [path for path in sr.SHARED_RUNS.iterdir() if path.is_dir()]
    (stored / "log.txt").unlink()
    with pytest.raises(sr.RunError, match="has no log"):
        sr.run_deck(sr.run_folder(tmp_path, "ss"), "deck", deck_with("ss_cold", "/none"))


def test_same_inputs_at_once_run_once(tmp_path, shared):
    runs = [lambda index=index: sr.run_deck(sr.run_folder(tmp_path, f"c{index}"), "deck",
                                            deck_with(f"corner {index}", "/none"))
            for index in range(6)]
    assert sr.parallel(*runs) == ["value = 1\n"] * 6
    assert len(shared) == 1 and sr.SHARED_COUNT == {"run": 1, "shared": 5}


def test_cpu_line_says_how_many_runs_were_shared(capsys, monkeypatch):
    monkeypatch.setattr(sr, "SHARED_COUNT", {"run": 3, "shared": 2})
    sr.run_main(lambda: 0)
    lines = capsys.readouterr().out.splitlines()
    assert lines[-2].startswith("shared runs: 2 ngspice runs") and "3 ran here" in lines[-2]
    assert lines[-1].startswith("cpu_seconds: ")
