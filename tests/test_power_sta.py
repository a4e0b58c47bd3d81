import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import power_sta  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 100e-9


def recorded(levels_start, levels_comp):
    """A clock with rising edges at 100, 200, ... ns and START and comp held per cycle."""
    time = np.linspace(0, (len(levels_start) + 1) * PERIOD, 20001)
    phase = np.mod(time, PERIOD)
    clock = np.interp(phase, [0, 1e-9, 50e-9, 51e-9, PERIOD], [0, 1.2, 1.2, 0, 0])
    clock[time < PERIOD] = 0.0
    cycle = np.clip(np.floor((time - 60e-9) / PERIOD).astype(int), 0, len(levels_start) - 1)
    return {
        "time": time,
        "v(xdut.xcore.clk_i)": clock,
        "v(start)": 1.2 * np.array(levels_start)[cycle],
        "v(xdut.xcore.comp)": 1.2 * np.array(levels_comp)[cycle],
    }


def test_vectors_follow_the_recorded_edges():
    waves = recorded([0, 1, 1, 1], [0, 0, 1, 0])
    vectors = power_sta.clock_vectors(waves, 1.2)
    assert [round(edge * 1e9, 1) for edge, _, _ in vectors] == [100.5, 200.5, 300.5, 400.5]
    assert [(start, comp) for _, start, comp in vectors] == [(0, 0), (1, 0), (1, 1), (1, 0)]


def test_vectors_need_a_running_clock():
    waves = recorded([0, 1], [0, 0])
    waves["v(xdut.xcore.clk_i)"][:] = 0.0
    with pytest.raises(power_sta.CrossCheckError):
        power_sta.clock_vectors(waves, 1.2)


def test_testbench_orders_inputs_edges_and_dump():
    vectors = [(100e-9, 0, 0), (200e-9, 1, 1)]
    text = power_sta.testbench(vectors, PERIOD, (150e-9, 250e-9))
    steps = re.findall(r"#(\S+) (.*)", text)
    times = np.cumsum([float(delay) for delay, _ in steps])
    timeline = [(round(at, 3), statement) for at, (_, statement) in zip(times, steps)]
    assert timeline == [
        (80.0, "start = 0; comp = 0;"), (100.0, "clk = 1;"), (150.0, "clk = 0;"), (150.0, "$dumpvars(0, dut);"),
        (180.0, "start = 1; comp = 1;"), (200.0, "clk = 1;"), (250.0, "clk = 0;"), (250.0, "$finish;"),
    ]


def test_testbench_refuses_a_window_outside_the_record():
    with pytest.raises(power_sta.CrossCheckError):
        power_sta.testbench([(100e-9, 0, 0), (200e-9, 1, 1)], PERIOD, (150e-9, 400e-9))


def test_groups_of_a_typed_report():
    report = (CASES / "power_sta_report.txt").read_text()
    assert power_sta.group_power(report) == pytest.approx(5.1e-6)
    assert power_sta.group_power(report, "Sequential") == pytest.approx(4.7e-6)
    assert power_sta.group_power(report, "Combinational") == pytest.approx(3.94e-7)


def test_garbled_or_empty_report_fails():
    text = (CASES / "power_sta_report.txt").read_text()
    with pytest.raises(power_sta.CrossCheckError):
        power_sta.group_power(text.replace("5.1000e-06", "n/a"))
    with pytest.raises(power_sta.CrossCheckError):
        power_sta.group_power("Error: no design linked\n")


def test_bench_figures_and_a_log_without_them():
    log = ("averaged over conversions 2 to 3, 5.714 us to 15.714 us\ngates alone: 2.100 uW\n"
           "logic_uw = 2.500\npower_uw = 25.000\n")
    logic, gates, window = power_sta.bench_figures(log)
    assert (logic, gates) == (2.5, 2.1)
    assert window == pytest.approx((5.714e-6, 15.714e-6))
    with pytest.raises(power_sta.CrossCheckError):
        power_sta.bench_figures(log.replace("logic_uw = 2.500\n", ""))
    with pytest.raises(power_sta.CrossCheckError):
        power_sta.bench_figures(log.replace("gates alone", "gates"))


def test_replayed_codes_in_order_and_unknown_ones_fail():
    assert power_sta.replayed_codes("code 300\nVCD info: dumpfile opened\ncode 799\ncode 101\n") == [300, 799, 101]
    with pytest.raises(power_sta.CrossCheckError):
        power_sta.replayed_codes("code 300\ncode x\n")


def test_a_missing_bench_run_fails(tmp_path, capsys):
    assert power_sta.main(["--run", str(tmp_path / "nowhere"), "-o", str(tmp_path / "out")]) == 1
    assert "command.log is missing" in capsys.readouterr().err


def test_a_bench_run_without_its_routed_netlist_fails(tmp_path, capsys):
    for name in ("command.log", "logic_inputs.dat", "header.spice"):
        (tmp_path / name).write_text("")
    assert power_sta.main(["--run", str(tmp_path), "-o", str(tmp_path / "out")]) == 1
    assert "orfs/results/ihp-sg13g2/sar_logic/base/6_final.v is missing" in capsys.readouterr().err
