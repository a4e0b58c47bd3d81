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


def test_run_file_takes_a_source_of_its_own_for_vin():
    line = "vin_src vin_src 0 sin(0.45 0.2 96875 0 0 90)"
    text = sr.run_file(HEADER, "/run/cells.spice", 16, source=(16, line))
    assert ".param conversions=16" in text and "sar_cosim.so" in text
    assert text.splitlines()[-2:] == [line, ".param trim=16"]
    assert "pwl(" not in text
    with pytest.raises(sr.RunError):
        sr.run_file(HEADER, "/run/cells.spice", 16, [0.3], source=(16, line))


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
    folder, header, netlist = sr.bench_inputs()
    assert folder == tmp_path and header == HEADER and netlist == "/run/cells.spice"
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
    monkeypatch.setattr(sr, "SIMULATIONS", sr.Slots(tmp_path / "slots", cores))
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


def test_slots_held_by_another_process_wait(tmp_path):
    import subprocess
    import time

    slots = sr.Slots(tmp_path / "slots", 2)
    holder = subprocess.Popen([sys.executable, "-c", f"""
import fcntl, os, sys, time
os.makedirs({str(slots.folder)!r}, exist_ok=True)
handles = [open(os.path.join({str(slots.folder)!r}, f"slot{{n}}"), "w") for n in range(2)]
for handle in handles:
    fcntl.flock(handle, fcntl.LOCK_EX)
print("held", flush=True)
time.sleep(0.6)
"""], stdout=subprocess.PIPE, text=True)
    assert holder.stdout.readline().strip() == "held"
    started = time.monotonic()
    with slots.held() as number:
        waited = time.monotonic() - started
    holder.wait()
    assert number in (0, 1) and waited > 0.3


def test_slots_are_freed_by_a_failed_run(tmp_path):
    slots = sr.Slots(tmp_path / "slots", 1)
    with pytest.raises(RuntimeError):
        with slots.held():
            raise RuntimeError("ngspice crashed")
    with slots.held() as number:
        assert number == 0

