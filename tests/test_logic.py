import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


# result file of the cocotb bench
def test_passing_result():
    assert logic.read_result(CASES / "logic_result_pass.json") == (59933, 0)


def test_failing_result_counts_failures():
    assert logic.read_result(CASES / "logic_result_fail.json") == (59933, 3)


@pytest.mark.parametrize("name", ["logic_result_short.json", "logic_result_garbled.json", "logic_result_missing.json"])
def test_short_garbled_or_missing_result_fails(name):
    with pytest.raises(logic.ResultError):
        logic.read_result(CASES / name)


def test_more_failures_than_checks_fails(tmp_path):
    text = (CASES / "logic_result_pass.json").read_text()
    bad = tmp_path / "result.json"
    bad.write_text(text.replace('"ramp_codes": {"checks": 1, "failures": 0}', '"ramp_codes": {"checks": 1, "failures": 2}'))
    with pytest.raises(logic.ResultError):
        logic.read_result(bad)


# reset test log
def test_reset_logs():
    assert logic.read_reset((CASES / "logic_reset_pass.log").read_text()) == 0
    assert logic.read_reset((CASES / "logic_reset_unknown.log").read_text()) == 10


@pytest.mark.parametrize("name", ["logic_reset_cut.log", "logic_reset_initialised.log"])
def test_reset_log_that_proves_nothing_fails(name):
    with pytest.raises(logic.ResultError):
        logic.read_reset((CASES / name).read_text())


# the simulators on the controller and on a copy without the reset of D
def without_d_reset(folder):
    text = logic.RTL.read_text()
    reset = "            d      <= '0;\n            done   <= 1'b0;\n        end else"
    assert reset in text
    copy = folder / "sar_logic.sv"
    copy.write_text(text.replace(reset, "            done   <= 1'b0;\n        end else", 1))
    return copy


def test_reset_on_icarus(tmp_path):
    assert logic.reset_test(tmp_path) == 0
    broken = tmp_path / "broken"
    broken.mkdir()
    assert logic.reset_test(broken, without_d_reset(broken)) == 10


def test_cocotb_bench_on_verilator(tmp_path):
    assert logic.cocotb_bench(tmp_path)[1] == 0
    broken = tmp_path / "broken"
    broken.mkdir()
    assert logic.cocotb_bench(broken, without_d_reset(broken))[1] > 0
