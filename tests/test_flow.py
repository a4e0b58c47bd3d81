import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


orfs_run = load("orfs_run", ROOT / "flow" / "orfs_run.py")
flow_bench = load("flow_bench", ROOT / "benches" / "flow.py")


def case(name):
    return (CASES / name).read_text()


# routing
def test_clean_route_takes_the_last_count():
    assert orfs_run.route_violations(case("flow_route_clean.log"), "") == 0


def test_dirty_route_counts_violations():
    assert orfs_run.route_violations(case("flow_route_dirty.log"), case("flow_route_dirty.rpt")) == 2
    assert orfs_run.route_violations(case("flow_route_clean.log"), case("flow_route_dirty.rpt")) == 2


def test_route_without_count_or_with_garbled_report_fails():
    with pytest.raises(orfs_run.FlowError):
        orfs_run.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(orfs_run.FlowError):
        orfs_run.route_violations(case("flow_route_clean.log"), case("flow_route_garbled.rpt"))


# timing
def test_corner_slacks():
    assert orfs_run.sta_slacks(case("flow_sta_slow.log")) == {"setup": 9.0411, "hold": 0.3702}
    assert orfs_run.sta_slacks(case("flow_sta_fast.log")) == {"setup": 9.5999, "hold": 0.1635}


def test_worst_corner_in_both_orders():
    slow = orfs_run.sta_slacks(case("flow_sta_slow.log"))
    fast = orfs_run.sta_slacks(case("flow_sta_fast.log"))
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        result = orfs_run.worst(corners)
        assert result["setup"] == (9.0411, "slow")
        assert result["hold"] == (0.1635, "fast")


def test_negative_slack_is_the_worst():
    corners = {"slow": {"setup": -0.25, "hold": 0.2}, "fast": {"setup": 3.0, "hold": -0.01}}
    assert orfs_run.worst(corners) == {"setup": (-0.25, "slow"), "hold": (-0.01, "fast")}
    with pytest.raises(orfs_run.FlowError):
        orfs_run.worst({})


@pytest.mark.parametrize("name", ["flow_sta_unannotated.log", "flow_sta_unconstrained.log",
                                  "flow_sta_garbled.log", "flow_sta_cut.log"])
def test_bad_sta_log_fails(name):
    with pytest.raises(orfs_run.FlowError):
        orfs_run.sta_slacks(case(name))


def test_empty_sta_log_fails():
    with pytest.raises(orfs_run.FlowError):
        orfs_run.sta_slacks("")


# the bench's reader
GOOD = "slow: setup slack 9.041 ns\nroute_violations = 0\nsetup_slack_ns = 9.0411\nhold_slack_ns = -0.0200\n"


def test_bench_reads_figures():
    assert flow_bench.read_figures(GOOD) == {"route_violations": 0, "setup_slack_ns": 9.0411, "hold_slack_ns": -0.02}


@pytest.mark.parametrize("text", [
    GOOD.replace("hold_slack_ns = -0.0200\n", ""),
    GOOD + "hold_slack_ns = 1.0\n",
    GOOD.replace("9.0411", "nan ns"),
    GOOD.replace("9.0411", "nan"),
    GOOD.replace("route_violations = 0", "route_violations = 1.5"),
    "",
])
def test_bench_rejects_bad_figures(text):
    with pytest.raises(flow_bench.ResultError):
        flow_bench.read_figures(text)
