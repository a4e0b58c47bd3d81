import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import trim_spread  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "trim_spread"
CODES = [15.11, 15.36, 17.01, 15.79, 14.62, 15.81, 16.14, 16.37]


def test_a_model_that_matches_the_samples_passes(capsys):
    assert trim_spread.main([str(CASES / "pass")]) == 0
    out = capsys.readouterr().out
    assert "model: mean 16.048, sigma 0.648" in out
    assert "midscale: mean 15.776, sigma 0.752 (8 samples at tt, 14.62 to 17.01)" in out
    assert out.splitlines()[-1] == "trim_spread: PASS"


@pytest.mark.parametrize("case", ["mean_high", "mean_low", "model_wider", "bench_wider"])
def test_a_spread_that_misses_fails(case, capsys):
    assert trim_spread.main([str(CASES / case)]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "trim_spread: MISS"


@pytest.mark.parametrize("case, message", [
    ("missing_sample", "tt_sample_6"),
    ("garbled_line", "garbled trim_code"),
])
def test_a_missing_or_garbled_sample_fails(case, message, capsys):
    assert trim_spread.main([str(CASES / case)]) == 2
    captured = capsys.readouterr()
    assert message in captured.err
    assert captured.out.splitlines()[-1] == "trim_spread: ERROR"


@pytest.mark.parametrize("old, new", [
    ("trim_code_sigma = 0.6483\n", ""),
    ("trim_code_mean = 16.0483", "trim_code_mean = nan"),
    ("trim_code_mean = 16.0483", "trim_code_mean ="),
    ("trim_code_sigma = 0.6483\n", "trim_code_sigma = 0.6483\ntrim_code_sigma = 0.6483\n"),
])
def test_a_missing_or_garbled_model_line_fails(tmp_path, old, new):
    run = tmp_path / "run"
    shutil.copytree(CASES / "pass", run)
    log = run / "spec" / "model" / "tt" / "command.log"
    assert old in log.read_text()
    log.write_text(log.read_text().replace(old, new))
    assert trim_spread.main([str(run)]) == 2


def test_a_missing_model_log_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "pass", run)
    (run / "spec" / "model" / "tt" / "command.log").unlink()
    assert trim_spread.main([str(run)]) == 2


def test_limits_hold_either_way_at_their_edge():
    mean, sigma = 15.776, 0.7522
    for model_mean in (mean + 0.49, mean - 0.49):
        assert trim_spread.verdict(model_mean, sigma, CODES)[0]
    for model_mean in (mean + 0.51, mean - 0.51):
        assert not trim_spread.verdict(model_mean, sigma, CODES)[0]
    for model_sigma in (sigma * 1.49, sigma / 1.49):
        assert trim_spread.verdict(mean, model_sigma, CODES)[0]
    for model_sigma in (sigma * 1.51, sigma / 1.51):
        assert not trim_spread.verdict(mean, model_sigma, CODES)[0]


def test_a_zero_spread_has_no_ratio():
    with pytest.raises(trim_spread.InputError):
        trim_spread.verdict(16.0, 0.0, CODES)
    with pytest.raises(trim_spread.InputError):
        trim_spread.verdict(16.0, 0.7, [16.0] * 8)
