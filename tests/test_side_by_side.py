import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import side_by_side  # noqa: E402

CONVERT = """vin 0.330127 V: code 267, ideal 266, error +1
vin 0.449756 V: code 511, ideal 511, error +0
done_cycles = 14
done_cycles = 14
code_error_lsb = 2
"""
IDLE = """Total analysis time (seconds) = 1.2
No. of Data Rows : 1
Reference value :  1.2e-07
top_held            =  2.734032e-01
"""


def write(folder, logs):
    for (bench, run, log), text in logs.items():
        path = folder / "spec" / bench / run / log
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return folder


def sides(tmp_path, before, after):
    return write(tmp_path / "before", before), write(tmp_path / "after", after)


def run(capsys, folders, *options, benches="convert"):
    status = side_by_side.main([str(folders[0]), str(folders[1]), "--benches", benches, *options])
    out = capsys.readouterr()
    return status, out.out.splitlines(), out.err


def figure(before, after):
    return ({("power", "tt", "command.log"): f"power_uw = {before}\n"},
            {("power", "tt", "command.log"): f"power_uw = {after}\n"})


def test_identical_sides(tmp_path, capsys):
    logs = {("convert", "tt", "post.log"): CONVERT, ("convert", "ss_cold", "post.log"): CONVERT,
            ("idle", "tt", "run.log"): IDLE}
    status, lines, _ = run(capsys, sides(tmp_path, logs, logs), benches="convert,idle")
    assert status == 0
    assert lines[-1] == "3 figures and 6 codes compared, 0 moved by 2% or more, 0 codes changed"
    assert "| convert | ss_cold | code: vin 0.330127 V: code | 267 | 267 | 0.00 |" in lines
    assert "| idle | tt | top_held | 2.734032e-01 | 2.734032e-01 | 0.00 |" in lines
    assert [line.split("|")[2].strip() for line in lines[2:7:4]] == ["ss_cold", "tt"]
    assert not any("analysis" in line or "Reference" in line for line in lines)


@pytest.mark.parametrize("before, after, text, status", [
    ("100", "101.9", "1.90", 0),
    ("101.9", "100", "1.86", 0),
    ("100", "102.1", "2.10 **miss**", 1),
    ("102.1", "100", "2.06 **miss**", 1),
    ("100", "98", "2.00 **miss**", 1),
    ("0", "0.0", "0.00", 0),
    ("0", "1e-9", "inf **miss**", 1),
])
def test_figure_limit(tmp_path, capsys, before, after, text, status):
    result, lines, _ = run(capsys, sides(tmp_path, *figure(before, after)), benches="power")
    assert result == status
    assert f"| power | tt | power_uw | {before} | {after} | {text} |" in lines
    assert lines[-1].endswith(f"{status} moved by 2% or more, 0 codes changed")


def test_limit_option(tmp_path, capsys):
    status, lines, _ = run(capsys, sides(tmp_path, *figure("100", "102.1")), "--limit-pct", "2.5", benches="power")
    assert status == 0
    assert lines[-1].endswith("0 moved by 2.5% or more, 0 codes changed")


def test_changed_code(tmp_path, capsys):
    before = {("convert", "tt", "post.log"): CONVERT}
    after = {("convert", "tt", "post.log"): CONVERT.replace("code 511,", "code 510,")}
    status, lines, _ = run(capsys, sides(tmp_path, before, after))
    assert status == 1
    assert "| convert | tt | code: vin 0.449756 V: code | 511 | 510 | 0.20 **miss** |" in lines
    assert "| convert | tt | code: vin 0.330127 V: code | 267 | 267 | 0.00 |" in lines
    assert lines[-1] == "1 figures and 3 codes compared, 0 moved by 2% or more, 1 codes changed"


def test_code_figure(tmp_path, capsys):
    before = {("sim", "tt", "command.log"): "code_0 = 266\n"}
    after = {("sim", "tt", "command.log"): "code_0 = 267\n"}
    status, lines, _ = run(capsys, sides(tmp_path, before, after), benches="sim")
    assert status == 1
    assert "| sim | tt | code_0 | 266 | 267 | 0.38 **miss** |" in lines
    assert lines[-1].endswith("0 moved by 2% or more, 1 codes changed")


def test_code_list(tmp_path, capsys):
    before = {("sim", "tt", "command.log"): "gate run codes: 266 266 266\n"}
    after = {("sim", "tt", "command.log"): "gate run codes: 266 266 265\n"}
    status, lines, _ = run(capsys, sides(tmp_path, before, after), benches="sim")
    assert status == 1
    assert "| sim | tt | code: gate run codes: | 266 266 266 | 266 266 265 | 0.38 **miss** |" in lines


def test_missing_figure(tmp_path, capsys):
    before = {("power", "tt", "command.log"): "power_uw = 26.867\n"}
    after = {("power", "tt", "command.log"): "power_uw = 26.867\nleak_uw = 0.1\n"}
    status, lines, _ = run(capsys, sides(tmp_path, before, after), benches="power")
    assert status == 1
    assert "| power | tt | leak_uw | missing | 0.1 | **miss** |" in lines
    status, lines, _ = run(capsys, sides(tmp_path / "swapped", after, before), benches="power")
    assert status == 1
    assert "| power | tt | leak_uw | 0.1 | missing | **miss** |" in lines


def test_run_and_post_logs(tmp_path, capsys):
    before = {("tap_kick", "tt", "run.log"): "tap_shift_lsb = 0.130285\n",
              ("tap_kick", "tt", "post.log"): "max_terminal_v = 1.43623\n"}
    after = {("tap_kick", "tt", "run.log"): "tap_shift_lsb = 0.130285\n",
             ("tap_kick", "tt", "post.log"): "max_terminal_v = 1.5\n"}
    status, lines, _ = run(capsys, sides(tmp_path, before, after), benches="tap_kick")
    assert status == 1
    assert lines[2].startswith("| tap_kick | tt | tap_shift_lsb |")
    assert "| tap_kick | tt | max_terminal_v | 1.43623 | 1.5 | 4.44 **miss** |" in lines


def test_runs_option(tmp_path, capsys):
    before = {("dc8", run, "command.log"): "gain = 1.0\n" for run in ("tt", "ss_cold", "ff_hot")}
    after = dict(before)
    after[("dc8", "ss_cold", "command.log")] = "gain = 2.0\n"
    del after[("dc8", "tt", "command.log")]
    status, lines, _ = run(capsys, sides(tmp_path, before, after), "--runs", "ff_hot", benches="dc8")
    assert status == 0
    assert lines[-1].startswith("1 figures and 0 codes")
    status, lines, _ = run(capsys, sides(tmp_path, before, after), "--runs", "ss_cold,ff_hot", benches="dc8")
    assert status == 1
    assert [line.split("|")[2].strip() for line in lines[2:4]] == ["ss_cold", "ff_hot"]


def test_ignore_option(tmp_path, capsys):
    before = {("power", "tt", "run.log"): "power_uw = 26.867\nnoise = what?\n"}
    after = {("power", "tt", "run.log"): "power_uw = 26.867\nnoise = 3\n"}
    status, lines, _ = run(capsys, sides(tmp_path, before, after), "--ignore", "noise", benches="power")
    assert status == 0
    assert not any("noise" in line for line in lines)


def test_repeated_input(tmp_path, capsys):
    text = "vin 0.5 V: code 600, ideal 600\nvin 0.5 V: code 600, ideal 600\n"
    logs = {("convert", "tt", "post.log"): text}
    status, lines, _ = run(capsys, sides(tmp_path, logs, logs))
    assert status == 0
    assert "| convert | tt | code: vin 0.5 V: code (2) | 600 | 600 | 0.00 |" in lines


GOOD = {("convert", "tt", "post.log"): CONVERT}


@pytest.mark.parametrize("before, after, reason", [
    (GOOD, {("idle", "tt", "post.log"): CONVERT}, "has no spec/convert"),
    ({("idle", "tt", "post.log"): CONVERT}, GOOD, "has no spec/convert"),
    (GOOD, {**GOOD, ("convert", "ss_cold", "post.log"): CONVERT}, "runs differ"),
    ({**GOOD, ("convert", "ss_cold", "post.log"): CONVERT}, GOOD, "runs differ"),
    (GOOD, {("convert", "tt", "notes.txt"): CONVERT}, "holds none of"),
    (GOOD, {("convert", "tt", "post.log"): CONVERT + "power_uw = nan?\n"}, "'nan?' is not a number"),
    (GOOD, {("convert", "tt", "post.log"): CONVERT + "power_uw = 1.2.3\n"}, "'1.2.3' is not a number"),
    (GOOD, {("convert", "tt", "post.log"): CONVERT + "power_uw = nan\n"}, "'nan' is not a number"),
    (GOOD, {("convert", "tt", "post.log"): CONVERT + "done_cycles = 15\n"}, "differs from done_cycles = 14"),
    (GOOD, {("convert", "tt", "run.log"): "code_error_lsb = 3\n", ("convert", "tt", "post.log"): CONVERT},
     "differs from code_error_lsb = 3"),
])
def test_input_errors(tmp_path, capsys, before, after, reason):
    status, lines, error = run(capsys, sides(tmp_path, before, after))
    assert status == 2
    assert lines == []
    assert error.startswith("side_by_side: ") and reason in error


def test_empty_run_folder(tmp_path, capsys):
    folders = sides(tmp_path, GOOD, GOOD)
    (folders[0] / "spec" / "convert" / "ss_cold").mkdir()
    (folders[1] / "spec" / "convert" / "ss_cold").mkdir()
    status, _, error = run(capsys, folders)
    assert status == 2 and "ss_cold holds none of" in error


def test_unknown_bench_and_folder(tmp_path, capsys):
    folders = sides(tmp_path, GOOD, GOOD)
    status, _, error = run(capsys, folders, benches="convert,idle")
    assert status == 2 and "unknown bench idle" in error
    status, _, error = run(capsys, (folders[0], tmp_path / "nowhere"))
    assert status == 2 and "is not a folder" in error
