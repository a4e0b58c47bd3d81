import json
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import signoff_time  # noqa: E402

# 2026-12-20 10:00 UTC
STAMP = 1797760800


def write(path, stamp, text=""):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    os.utime(path, (stamp, stamp))


def deck_run(folder, start, wall):
    for name in ("run.sp", "run.log.cmd", "cells.spice"):
        write(folder / name, start)
    write(folder / "run.log", start + wall, "done\n")


def command_run(folder, start, wall, log):
    for name in ("command.log.cmd", "header.spice", "cells.spice"):
        write(folder / name, start)
    write(folder / "command.log", start + wall, log)


def report(folder, stamp, spec=0.0, faults=0.0):
    checks = {"spec": {"status": "pass", "seconds": spec, "items": []},
              "faults": {"status": "pass", "seconds": faults, "items": []},
              "lef": {"status": "n/a", "seconds": 0, "items": []}}
    write(folder / "report.json", stamp, json.dumps({"name": folder.name, "verdict": "PASS", "checks": checks}))


@pytest.fixture
def config(tmp_path):
    folder = tmp_path / "selsar"
    report(folder, STAMP + 7200, spec=4260.1, faults=1020.0)
    return folder


def table(capsys, *folders):
    assert signoff_time.main([str(folder) for folder in folders]) == 0
    return capsys.readouterr().out.splitlines()


def test_deck_run(config, capsys):
    deck_run(config / "spec" / "convert" / "tt", STAMP, 180)
    assert "| selsar | convert | 1 corner | 3.0 (wall) | 3.0 |" in table(capsys, config)


def test_command_run(config, capsys):
    command_run(config / "spec" / "power" / "tt", STAMP, 600, "simulating\ncpu_seconds: 2400\nbye\n")
    assert "| selsar | power | 1 corner | 40.0 | 10.0 |" in table(capsys, config)


def test_measured_and_deck_runs_of_one_bench(config, capsys):
    command_run(config / "spec" / "dc8" / "tt", STAMP, 600, "cpu_seconds: 1200\n")
    deck_run(config / "spec" / "dc8" / "ss_cold", STAMP, 60)
    lines = table(capsys, config)
    assert "| selsar | dc8 | 2 corners | 21.0 (wall) | 10.0 |" in lines
    assert lines[-1].startswith("CPU over all configurations: 20.0 minutes measured in the command benches, "
                                "and at most 1.0 minutes in runs marked (wall).")


def test_samples_counted_and_summed(config, capsys):
    bench = config / "spec" / "midscale"
    for corner in ("tt", "ss_cold", "ff_hot"):
        deck_run(bench / corner, STAMP, 60)
    for number, wall in [(1, 120), (2, 180), (10, 240)]:
        deck_run(bench / f"tt_sample_{number}", STAMP + 100, wall)
    assert "| selsar | midscale | 3 corners, 3 samples | 12.0 (wall) | 4.0 |" in table(capsys, config)


@pytest.mark.parametrize("walls", [(300, 120), (120, 300)])
def test_longest_run_either_order(config, capsys, walls):
    deck_run(config / "spec" / "dc8" / "ff_hot", STAMP, walls[0])
    deck_run(config / "spec" / "dc8" / "tt", STAMP + 500, walls[1])
    assert "| selsar | dc8 | 2 corners | 7.0 (wall) | 5.0 |" in table(capsys, config)


def test_faults_and_total(config, capsys):
    deck_run(config / "spec" / "ladder" / "tt", STAMP, 120)
    fault = config / "faults" / "trim_flip"
    for name in ("patch.log.cmd", "patch.log", "build.log.cmd", "build.log", "run.log.cmd"):
        write(fault / name, STAMP + 1000)
    command_run(fault / "run" / "spec" / "ladder" / "ss_cold", STAMP + 1010, 300, "cpu_seconds: 1800.0\n")
    report(fault / "run", STAMP + 1500)
    write(fault / "run.log", STAMP + 1600)
    layout = config / "faults" / "unit_moved"
    write(layout / "build.log", STAMP + 1000)
    write(layout / "run" / "report.json", STAMP + 1090)

    lines = table(capsys, config)
    assert "| selsar | fault trim_flip | 1 corner | 30.0 | 10.0 |" in lines
    assert "| selsar | fault unit_moved | no bench | 1.5 (wall) | 1.5 |" in lines
    total = next(line for line in lines if "| total |" in line)
    assert "spec check 71.0 and faults check 17.0" in total
    assert total.endswith("| 33.5 (wall) | |")
    assert lines[-1].startswith("CPU over all configurations: 30.0 minutes measured in the command benches, "
                                "and at most 3.5 minutes in runs marked (wall).")


def test_total_over_configurations(config, tmp_path, capsys):
    deck_run(config / "spec" / "convert" / "tt", STAMP, 180)
    other = tmp_path / "cdac_array"
    report(other, STAMP)
    command_run(other / "spec" / "array_weights" / "tt", STAMP, 60, "cpu_seconds: 360\n")
    lines = table(capsys, config, other)
    assert "| cdac_array | array_weights | 1 corner | 6.0 | 1.0 |" in lines
    assert lines[-1].startswith("CPU over all configurations: 6.0 minutes measured in the command benches, "
                                "and at most 3.0 minutes in runs marked (wall).")


def test_readme_block_replaced(config, tmp_path):
    deck_run(config / "spec" / "convert" / "tt", STAMP, 180)
    readme = tmp_path / "README.md"
    readme.write_text(f"# selsar\n\nBefore.\n{signoff_time.BEGIN}\nold table\n{signoff_time.END}\nAfter.\n")
    assert signoff_time.main([str(config), "--readme", str(readme)]) == 0

    text = readme.read_text()
    assert text.startswith(f"# selsar\n\nBefore.\n{signoff_time.BEGIN}\n\n| Configuration |")
    assert text.endswith(f"cores.\n\n{signoff_time.END}\nAfter.\n")
    assert "old table" not in text
    assert "| selsar | convert | 1 corner | 3.0 (wall) | 3.0 |" in text


@pytest.mark.parametrize("content", [
    "no markers\n",
    f"{signoff_time.BEGIN}\nonly the start\n",
    f"{signoff_time.END}\n{signoff_time.BEGIN}\n",
    f"{signoff_time.BEGIN}\n{signoff_time.END}\n{signoff_time.BEGIN}\n{signoff_time.END}\n",
])
def test_bad_markers_fail(config, tmp_path, capsys, content):
    deck_run(config / "spec" / "convert" / "tt", STAMP, 180)
    readme = tmp_path / "README.md"
    readme.write_text(content)
    assert signoff_time.main([str(config), "--readme", str(readme)]) == 1
    assert capsys.readouterr().err.startswith("signoff_time: ")
    assert readme.read_text() == content


@pytest.mark.parametrize("log", [
    "done\n",
    "cpu_seconds: lots\n",
    "cpu_seconds 2400\n",
    "cpu_seconds: 2400 s\n",
    "cpu_seconds: -5\n",
    "cpu_seconds: 2400\ncpu_seconds: 2400\n",
])
def test_bad_cpu_line_fails(config, capsys, log):
    command_run(config / "spec" / "power" / "tt", STAMP, 600, log)
    assert signoff_time.main([str(config)]) == 1
    assert capsys.readouterr().err.startswith("signoff_time: ")


@pytest.mark.parametrize("kind, log", [("command", "command.log"), ("deck", "run.log")])
def test_unfinished_run_fails(config, capsys, kind, log):
    folder = config / "spec" / "power" / "tt"
    if kind == "command":
        command_run(folder, STAMP, 600, "cpu_seconds: 2400\n")
    else:
        deck_run(folder, STAMP, 600)
    (folder / log).unlink()
    assert signoff_time.main([str(config)]) == 1
    assert capsys.readouterr().err.startswith("signoff_time: ")


def test_empty_run_folder_fails(config, capsys):
    deck_run(config / "spec" / "convert" / "tt", STAMP, 180)
    (config / "spec" / "convert" / "ss_cold").mkdir()
    assert signoff_time.main([str(config)]) == 1
    assert "ss_cold holds no files" in capsys.readouterr().err


def test_missing_report_fails(config, capsys):
    (config / "report.json").unlink()
    assert signoff_time.main([str(config)]) == 1
    assert "report.json is missing" in capsys.readouterr().err


@pytest.mark.parametrize("text", [
    "{not json",
    '{"checks": {"spec": {"status": "pass"}, "faults": {"seconds": 1.0}}}',
    '{"checks": {"spec": {"seconds": "long"}, "faults": {"seconds": 1.0}}}',
    '{"checks": {"spec": {"seconds": 4.0}}}',
])
def test_garbled_report_fails(config, text):
    (config / "report.json").write_text(text)
    with pytest.raises(signoff_time.TimeError):
        signoff_time.read_configuration(config)
