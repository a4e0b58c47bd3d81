import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import power  # noqa: E402
import selsar_run as sr  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def square(period, duty, low, high, cycles, points=200):
    """A square wave with sharp edges on a non-uniform grid, as ngspice writes one."""
    time, value = [], []
    for cycle in range(cycles):
        begin = cycle * period
        for at, level in ((begin, high), (begin + duty * period, low)):
            grid = np.linspace(at, at + (duty if level == high else 1 - duty) * period, points, endpoint=False)
            time += list(grid)
            value += [level] * points
    time.append(cycles * period)
    value.append(high)
    return np.array(time), np.array(value)


# averaging

def test_average_of_a_square_current():
    time, current = square(1e-6, 0.25, 0.0, 4e-6, 10)
    assert power.average(time, current, 0.0, time[-1]) == pytest.approx(1e-6, rel=0.01)
    # half a period starting on a high phase sees half of it high
    assert power.average(time, current, 2e-6, 2.5e-6) == pytest.approx(2e-6, rel=0.02)


def test_average_interpolates_inside_a_step():
    time = np.array([0.0, 1.0, 2.0])
    signal = np.array([0.0, 2.0, 2.0])
    assert power.average(time, signal, 0.5, 1.5) == pytest.approx(1.75)


def test_average_outside_the_run_fails():
    time = np.array([0.0, 1.0])
    with pytest.raises(sr.RunError):
        power.average(time, time, 0.5, 2.0)
    with pytest.raises(sr.RunError):
        power.average(time, time, 0.8, 0.2)


def test_pin_power_signs_and_scale():
    time = np.linspace(0, 1e-6, 11)
    waves = {
        "time": time,
        "v(vdd)": np.full(11, 1.2),
        "i(vdd)": np.full(11, -10e-6),
        "v(vref)": np.full(11, 0.45),
        "i(vref_src)": np.full(11, -2e-6),
        "v(ibias)": np.full(11, 0.6),
    }
    parts = power.pin_power(waves, 0.0, 1e-6)
    assert parts["vdd_uw"] == pytest.approx(12.0)
    assert parts["vref_uw"] == pytest.approx(0.9)
    assert parts["ibias_uw"] == pytest.approx(0.6)


def test_logic_power_takes_off_the_unloaded_cells():
    time, current = square(1e-6, 0.5, 0.0, -2e-6, 4)
    waves = {
        "time": time,
        "i(vlogic)": current,
        "i(vdrive)": 2 * current,
        "i(vtwin)": 0.5 * current,
    }
    parts = power.logic_power(waves, 1.2, 0.0, time[-1])
    assert parts["gates"] == pytest.approx(1.2, rel=0.01)
    assert parts["drivers"] == pytest.approx(2.4, rel=0.01)
    assert parts["drivers_unloaded"] == pytest.approx(0.6, rel=0.01)
    assert parts["logic_uw"] == pytest.approx(3.0, rel=0.01)


def test_total_power_sums_the_four_parts():
    parts = {"vdd_uw": 20.0, "vref_uw": 0.5, "ibias_uw": 0.6, "logic_uw": 3.0}
    assert power.total_power(parts) == pytest.approx(24.1)
    with pytest.raises(sr.RunError):
        power.total_power({**parts, "logic_uw": float("nan")})
    with pytest.raises(sr.RunError):
        power.total_power({name: value for name, value in parts.items() if name != "vref_uw"})


# driver sources

def recorded_clock():
    """Two clock periods of 100 ns with 1 ns edges, finely sampled, plus a small ripple."""
    time = np.linspace(0, 200e-9, 20001)
    phase = np.mod(time, 100e-9)
    value = np.interp(phase, [0, 10e-9, 11e-9, 60e-9, 61e-9, 100e-9], [0, 0, 1.2, 1.2, 0, 0])
    return time, value + 0.5e-3 * np.sin(2 * np.pi * time / 7e-9)


def pwl_points(text):
    rows = [line[1:] for line in text.splitlines() if line.startswith("+ ") and line.strip() != "+ )"]
    numbers = np.array(" ".join(rows).split(), dtype=float)
    return numbers[0::2], numbers[1::2]


def test_driver_source_keeps_edges_in_place_and_order():
    time, value = recorded_clock()
    text = power.driver_source("vclk_i_rec", "clk_i", time, value, 150e-9, tolerance=2e-3)
    assert text.startswith("vclk_i_rec clk_i 0 pwl(")
    at, level = pwl_points(text)
    assert np.all(np.diff(at) > 0)
    # few points, yet every sample within the tolerance
    assert len(at) < 40
    assert np.max(np.abs(np.interp(time[time <= at[-1]], at, level) - value[time <= at[-1]])) <= 2.1e-3
    rises = sr.convert_post.rising_edges(at, level, 0.6)
    falls = sr.convert_post.falling_edges(at, level, 0.6)
    assert rises == pytest.approx([10.5e-9, 110.5e-9], abs=0.05e-9)
    assert falls == pytest.approx([60.5e-9], abs=0.05e-9)
    assert at[-1] > 150e-9 and at[-2] <= 150e-9 + 1e-12


def test_driver_source_stamps_increase_when_samples_crowd():
    time = np.array([0.0, 1e-9, 1e-9 + 1e-22, 2e-9, 3e-9])
    value = np.array([0.0, 0.0, 1.2, 1.2, 1.2])
    at, _ = pwl_points(power.driver_source("vstart_rec", "start", time, value, 2.5e-9))
    assert np.all(np.diff(at) > 0)


def test_driver_source_refuses_a_short_record():
    time, value = recorded_clock()
    with pytest.raises(sr.RunError):
        power.driver_source("vclk_i_rec", "clk_i", time, value, 300e-9)


def test_simplify_keeps_a_single_step():
    time = np.arange(10.0)
    value = np.array([0, 0, 0, 0, 1, 1, 1, 1, 1, 1.0])
    assert list(power.simplify(time, value, 0.01)) == [0, 3, 4, 9]


# files

def test_read_columns_of_a_typed_case():
    waves = power.read_columns(CASES / "power_pins.dat", ["v(vdd)", "i(vdd)"])
    assert waves["time"][-1] == pytest.approx(4e-9)
    assert waves["i(vdd)"][1] == pytest.approx(-1e-5)


def test_read_columns_fails_on_missing_garbled_or_absent_files(tmp_path):
    with pytest.raises(sr.RunError):
        power.read_columns(CASES / "power_pins.dat", ["v(vref)"])
    with pytest.raises(sr.RunError):
        power.read_columns(CASES / "power_garbled.dat", ["v(vdd)", "i(vdd)"])
    with pytest.raises(sr.RunError):
        power.read_columns(tmp_path / "absent.dat", ["v(vdd)"])


def test_gate_codes_read_after_done():
    period = 100e-9
    time = np.linspace(0, 400e-9, 401)
    done = np.where((time >= 100e-9) & (time < 200e-9), 1.2, 0.0)
    waves = {"time": time, "v(lg_done)": done}
    code = 0b1000000101
    for bit in range(10):
        level = 1.2 if (code >> bit) & 1 else 0.0
        waves[f"v(lg_d{bit})"] = np.where(time >= 100e-9, level, 0.0)
    assert power.gate_codes(waves, 1.2, period) == [code]
