import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import convert_post  # noqa: E402
import idle_post  # noqa: E402

PERIOD = 357.142857e-9
VDD = 1.2
LSB = 0.5 / 1024
STEP = 5e-9


def middle(code):
    return 0.2 + (code + 0.5) * LSB


def burst(t0, vins, codes, edges):
    """Columns of one burst from t0: the clock runs `edges` cycles, conversions start at cycle 3."""
    time = t0 + np.arange(0, edges * PERIOD, STEP)
    cycle = (time - t0) / PERIOD
    columns = {
        "time": time,
        "v(clk)": np.where((cycle % 1) < 0.5, VDD, 0.0),
        "v(done)": np.zeros_like(time),
        "v(xdut.xcore.sample)": np.zeros_like(time),
        "v(vin_src)": np.full_like(time, vins[0]),
    }
    bits = np.zeros((10, len(time)))
    for index, (vin, code) in enumerate(zip(vins, codes)):
        start = 3 + 14 * index
        columns["v(xdut.xcore.sample)"][(cycle >= start) & (cycle < start + 3)] = VDD
        columns["v(vin_src)"][cycle >= start] = vin
        columns["v(done)"][(cycle >= start + 13) & (cycle < start + 14)] = VDD
        for bit in range(10):
            bits[bit, cycle >= start + 13] = VDD if (code >> bit) & 1 else 0.0
    for bit in range(10):
        columns[f"v(d{bit})"] = bits[bit]
    return columns


def write(path, first, second, idle=200e-6, sample_in_idle=0.0, drop=None):
    """Two bursts with a clock stop of `idle` between them; D holds its last code through it."""
    one = burst(0.0, *first, edges=3 + 14 * len(first[0]) + 2)
    t1 = one["time"][-1] + PERIOD
    gap_time = np.linspace(one["time"][-1] + STEP, t1 + idle - STEP, 200)
    gap = {name: np.full_like(gap_time, values[-1]) for name, values in one.items() if name != "time"}
    gap["time"] = gap_time
    gap["v(clk)"][:] = 0.0
    gap["v(xdut.xcore.sample)"][:] = sample_in_idle
    two = burst(t1 + idle, *second, edges=3 + 14 * len(second[0]) + 2)
    names = ["time"] + [name for name in convert_post.COLUMNS if name != drop]
    data = np.column_stack([np.concatenate([one[name], gap[name], two[name]]) for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data)
    return path


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


def test_second_burst_is_judged_and_the_first_is_not(tmp_path, capsys):
    first = ([middle(700), middle(120)], [650, 120])  # the first burst is 50 LSB off and must not count
    second = ([middle(1000), middle(400)], [1000, 403])
    path = write(tmp_path / "convert.dat", first, second)
    assert idle_post.main(["--before", "2", "--after", "2", "--data", str(path)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["code_error_lsb"] == 3
    assert values["sample_idle_v"] == 0.0


@pytest.mark.parametrize("codes", [[990, 402], [1002, 390]])
def test_worst_error_either_sign_and_order(tmp_path, capsys, codes):
    # -10 then +2, or +2 then -10: the worst is 10 either way
    second = ([middle(1000), middle(400)], codes)
    path = write(tmp_path / "convert.dat", ([middle(700)], [700]), second)
    assert idle_post.main(["--before", "1", "--after", "2", "--data", str(path)]) == 0
    assert figures(capsys.readouterr().out)["code_error_lsb"] == 10


def test_sample_high_in_the_idle_is_reported(tmp_path, capsys):
    path = write(tmp_path / "convert.dat", ([middle(700)], [700]), ([middle(10)], [10]), sample_in_idle=VDD)
    assert idle_post.main(["--before", "1", "--after", "1", "--data", str(path)]) == 0
    assert figures(capsys.readouterr().out)["sample_idle_v"] == pytest.approx(VDD)


def test_idle_length_and_period(tmp_path):
    path = write(tmp_path / "convert.dat", ([middle(700)], [700]), ([middle(10)], [10]), idle=1e-3)
    waves = convert_post.read_waveforms(path)
    start, stop, period = idle_post.idle_window(waves["time"], waves["v(clk)"], VDD)
    assert period == pytest.approx(PERIOD, abs=STEP)
    # the last edge of the first burst is at cycle 18; the second burst starts two cycles later
    assert stop - start == pytest.approx(1e-3 + 2 * PERIOD, abs=2 * STEP)


def test_wrong_count_either_side_fails(tmp_path):
    path = write(tmp_path / "convert.dat", ([middle(700), middle(100)], [700, 100]), ([middle(10)], [10]))
    assert idle_post.main(["--before", "1", "--after", "2", "--data", str(path)]) == 1
    assert idle_post.main(["--before", "2", "--after", "2", "--data", str(path)]) == 1


def test_no_idle_fails(tmp_path):
    path = write(tmp_path / "convert.dat", ([middle(700)], [700]), ([middle(10)], [10]), idle=2e-6)
    assert idle_post.main(["--before", "1", "--after", "1", "--data", str(path)]) == 1


def test_missing_column_and_garbled_or_missing_file_fail(tmp_path):
    path = write(tmp_path / "convert.dat", ([middle(700)], [700]), ([middle(10)], [10]), drop="v(xdut.xcore.sample)")
    assert idle_post.main(["--before", "1", "--after", "1", "--data", str(path)]) == 1
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(clk)\n1 nonsense\n")
    assert idle_post.main(["--before", "1", "--after", "1", "--data", str(garbled)]) == 1
    assert idle_post.main(["--before", "1", "--after", "1", "--data", str(tmp_path / "none.dat")]) == 1
