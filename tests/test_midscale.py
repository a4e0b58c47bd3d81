import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import midscale  # noqa: E402
import selsar_run as sr  # noqa: E402

PARTS = {"vref_v": 0.4499, "offset_upper_v": 20e-6, "pedestal_v": 100e-6}


def fake_converter(monkeypatch, lower, upper):
    """A converter whose 510/511 transition is at lower and 511/512 at upper, in VIN."""
    asked = []

    def conversions(folder, header, netlist, values, trim):
        asked.extend(values)
        rows = [(value, 510 if value < lower else 511 if value < upper else 512, 0) for value in values]
        return "", rows

    monkeypatch.setattr(sr, "conversions", conversions)
    return asked


def test_bracket_agrees_on_the_predicted_transitions(monkeypatch, tmp_path):
    error = 0.3 * sr.LSB
    upper = PARTS["vref_v"] + PARTS["offset_upper_v"] + PARTS["pedestal_v"]
    lower = upper - sr.LSB - error
    asked = fake_converter(monkeypatch, lower, upper)
    assert midscale.bracket_check(tmp_path, "", "", 16, error, PARTS)
    step = midscale.BRACKET_LSB * sr.LSB
    assert asked == pytest.approx([lower - step, lower + step, upper - step, upper + step])


def test_bracket_catches_an_error_off_by_its_sign_or_a_missing_step(monkeypatch, tmp_path):
    error = 0.3 * sr.LSB
    upper = PARTS["vref_v"] + PARTS["offset_upper_v"] + PARTS["pedestal_v"]
    fake_converter(monkeypatch, upper - sr.LSB - error, upper)
    assert not midscale.bracket_check(tmp_path, "", "", 16, -error, PARTS)
    fake_converter(monkeypatch, upper - sr.LSB - error, upper)
    assert not midscale.bracket_check(tmp_path, "", "", 16, error, dict(PARTS, pedestal_v=-100e-6))


def test_bracket_catches_either_transition_moved(monkeypatch, tmp_path):
    error = 0.0
    upper = PARTS["vref_v"] + PARTS["offset_upper_v"] + PARTS["pedestal_v"]
    for lower_shift, upper_shift in ((0.2 * sr.LSB, 0), (0, -0.2 * sr.LSB), (-0.2 * sr.LSB, 0), (0, 0.2 * sr.LSB)):
        fake_converter(monkeypatch, upper - sr.LSB + lower_shift, upper + upper_shift)
        assert not midscale.bracket_check(tmp_path, "", "", 16, error, PARTS)


def test_bracket_needs_its_parts(tmp_path):
    with pytest.raises(KeyError):
        midscale.bracket_check(tmp_path, "", "", 16, 0.0, {"vref_v": 0.45})
