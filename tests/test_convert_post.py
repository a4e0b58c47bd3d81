import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import convert_post  # noqa: E402

PERIOD = 357.142857e-9
VDD = 1.2
LSB = 0.5 / 1024


def synthetic(path, vins, codes, gaps=None, drop=None, lags=None):
    """Write a convert.dat with one DONE pulse per code, sampling 10 cycles before it."""
    gaps = gaps or [14] * len(codes)
    lags = lags or [0.0] * len(codes)
    step = 2e-9
    starts = np.cumsum([0] + gaps[:-1]) + 5
    stop = (starts[-1] + 16) * PERIOD
    time = np.arange(0, stop, step)
    cycle = time / PERIOD
    clk = np.where((cycle % 1) < 0.5, VDD, 0.0)
    done = np.zeros_like(time)
    sample = np.zeros_like(time)
    vin = np.full_like(time, vins[0])
    bits = np.zeros((10, len(time)))
    for index, (start, value, code, lag) in enumerate(zip(starts, vins, codes, lags)):
        sample[(cycle >= start) & (cycle < start + 3)] = VDD
        if index + 1 < len(vins):
            vin[cycle >= start + 3.1] = vins[index + 1]
        window = (cycle >= start + 13 + lag) & (cycle < start + 14 + lag)
        done[window] = VDD
        later = cycle >= start + 13
        for bit in range(10):
            bits[bit, later] = VDD if (code >> bit) & 1 else 0.0
    columns = {"time": time, "v(vin_src)": vin, "v(clk)": clk, "v(done)": done, "v(xdut.xcore.sample)": sample}
    for bit in range(10):
        columns[f"v(d{bit})"] = bits[bit]
    names = ["time"] + [name for name in convert_post.COLUMNS if name != drop]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]))
    return path


def figures(output):
    values = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values.setdefault(name, []).append(float(value))
    return values


def middle(code):
    return 0.2 + (code + 0.5) * LSB


def test_known_codes_decode_exactly(tmp_path, capsys):
    vins = [middle(266), middle(511), middle(1022)]
    path = synthetic(tmp_path / "convert.dat", vins, [266, 511, 1022])
    assert convert_post.main(["--conversions", "3", "--data", str(path)]) == 0
    output = capsys.readouterr().out
    assert "code 266, ideal 266" in output
    assert "code 1022, ideal 1022" in output
    values = figures(output)
    assert values["code_error_lsb"] == [0]
    assert values["done_cycles"] == pytest.approx([14, 14], abs=0.01)


def test_worst_error_either_sign_and_order(tmp_path, capsys):
    vins = [middle(100), middle(600)]
    for codes, worst in (([103, 595], 5), ([95, 603], 5), ([100, 599], 1)):
        path = synthetic(tmp_path / "convert.dat", vins, codes)
        assert convert_post.main(["--conversions", "2", "--data", str(path)]) == 0
        assert figures(capsys.readouterr().out)["code_error_lsb"] == [worst]


def test_ends_clamp(tmp_path, capsys):
    vins = [0.2 - LSB, 0.7 + LSB]
    path = synthetic(tmp_path / "convert.dat", vins, [0, 1023])
    assert convert_post.main(["--conversions", "2", "--data", str(path)]) == 0
    assert figures(capsys.readouterr().out)["code_error_lsb"] == [0]


def test_ideal_code_edges():
    assert convert_post.ideal_code(middle(266)) == 266
    assert convert_post.ideal_code(0.45 - 0.4 * LSB) == 511
    assert convert_post.ideal_code(0.45 + 0.4 * LSB) == 512
    assert convert_post.ideal_code(0.1) == 0
    assert convert_post.ideal_code(0.8) == 1023


def test_short_done_gap_is_reported(tmp_path, capsys):
    vins = [middle(10), middle(20), middle(30)]
    path = synthetic(tmp_path / "convert.dat", vins, [10, 20, 30], gaps=[13, 14, 14])
    assert convert_post.main(["--conversions", "3", "--data", str(path)]) == 0
    assert figures(capsys.readouterr().out)["done_cycles"] == pytest.approx([13, 14], abs=0.01)


def test_done_edge_jitter_keeps_whole_cycles(tmp_path, capsys):
    vins = [middle(10), middle(20), middle(30)]
    path = synthetic(tmp_path / "convert.dat", vins, [10, 20, 30], lags=[0.02, -0.02, 0.03])
    assert convert_post.main(["--conversions", "3", "--data", str(path)]) == 0
    assert figures(capsys.readouterr().out)["done_cycles"] == [14, 14]


def test_missing_done_pulse_fails(tmp_path):
    path = synthetic(tmp_path / "convert.dat", [middle(10), middle(20)], [10, 20])
    assert convert_post.main(["--conversions", "3", "--data", str(path)]) == 1


def test_missing_column_fails(tmp_path):
    path = synthetic(tmp_path / "convert.dat", [middle(10)], [10], drop="v(d3)")
    assert convert_post.main(["--conversions", "1", "--data", str(path)]) == 1


def test_missing_and_garbled_files_fail(tmp_path):
    assert convert_post.main(["--conversions", "1", "--data", str(tmp_path / "none.dat")]) == 1
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(clk)\n0 1 2\nnot numbers\n")
    assert convert_post.main(["--conversions", "1", "--data", str(garbled)]) == 1
