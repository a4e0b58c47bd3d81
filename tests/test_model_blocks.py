import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import blocks, comparators  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def bisection_log(thresholds_by_instance, kick=2e-6):
    """Trial lines of a bisection of instances whose (high, low) thresholds are given; the
    measured difference sits kick above each candidate, as the comparator's kick would put it."""
    lines = []
    for mode, column in (("high", 0), ("low", 1)):
        bounds = [[-comparators.SPAN, comparators.SPAN] for _ in thresholds_by_instance]
        for step in range(comparators.STEPS):
            for index, values in enumerate(thresholds_by_instance):
                low, high = bounds[index]
                middle = (low + high) / 2
                difference = middle + kick
                decided = difference > values[column]
                lines.append(f"trial {index} {mode} {step} {middle:.9e} {int(decided)} {difference:.9e}")
                bounds[index] = [low, middle] if decided else [middle, high]
    return "\n".join(lines) + "\n"


def test_each_instance_gets_its_own_thresholds():
    wanted = [(1.0e-3, -2.0e-3), (-0.5e-3, 0.7e-3)]
    found = comparators.offsets(bisection_log(wanted), 2)
    for (high, low), (want_high, want_low) in zip(found, wanted):
        assert high == pytest.approx(want_high, abs=10e-6)
        assert low == pytest.approx(want_low, abs=10e-6)


def test_a_missing_or_garbled_trial_fails():
    log = bisection_log([(1e-3, 1e-3)])
    with pytest.raises(blocks.RunError):
        comparators.offsets(log.replace("trial 0 low 4 ", "trial 0 low 9 ", 1), 1)
    with pytest.raises(blocks.RunError):
        comparators.offsets(log, 2)
    lines = log.splitlines()
    lines[3] = lines[3].rsplit(" ", 1)[0] + " nan(x)"
    with pytest.raises(blocks.RunError):
        comparators.offsets("\n".join(lines), 1)


def test_a_threshold_outside_the_search_fails():
    with pytest.raises(blocks.RunError, match="outside"):
        comparators.offsets(bisection_log([(0.02, 0.0)]), 1)


def test_mismatch_header_swaps_every_corner_library_and_the_seed():
    header = (CASES / "model_header.spice").read_text()
    text = blocks.mismatch_header(header, 11)
    assert text.count("_mismatch") == 5
    assert "dio_ff_mismatch" not in text
    assert ".option seed=11 method=gear" in text
    # already swapped: still five, not doubled
    assert blocks.mismatch_header(text, 11).count("_mismatch") == 5


def test_mismatch_header_needs_the_corner_libraries():
    header = (CASES / "model_header.spice").read_text()
    with pytest.raises(blocks.RunError):
        blocks.mismatch_header(header.replace("cornerCAP.lib cap_bcs\n", ""), 1)
    with pytest.raises(blocks.RunError):
        blocks.mismatch_header(header.replace("seed=1 ", ""), 1)


def test_a_missing_block_figure_in_a_log_fails():
    with pytest.raises(blocks.RunError):
        blocks.measured("tap_0 = 0.2\ntap_10 = 0.3\n", "tap_1")
    with pytest.raises(blocks.RunError):
        blocks.measured("tap_1 = 0.2x\n", "tap_1")
    assert blocks.measured("tap_1 = 0.2\ntap_10 = 0.3\n", "tap_1") == 0.2


def test_header_temperature():
    assert blocks.header_temperature((CASES / "model_header.spice").read_text()) == 85.0
    with pytest.raises(blocks.RunError):
        blocks.header_temperature("* no temperature\n")


def test_search_path_walks_the_trials_of_an_ideal_search():
    lsb = 0.5 / 1024
    level = 0.2 + 300.5 * lsb
    values = [float(item) for item in blocks.search_path(level, 1e-6, 1e-6).split()]
    times, levels = values[0::2], values[1::2]
    assert times == sorted(times)
    # nine trials, each a pair of points, after the held level
    trials = levels[2::2]
    assert len(trials) == 9
    assert trials[0] == pytest.approx(level - 256 * lsb)
    # bit 8 kept, bit 7 rejected and released as bit 6 goes down
    assert trials[1] == pytest.approx(level - 384 * lsb)
    assert trials[2] == pytest.approx(level - 320 * lsb)
    # 300 = 256 + 32 + 8 + 4, and bit 0 on top of it falls half an LSB below the tap
    assert trials[-1] == pytest.approx(level - 301 * lsb)
    assert times[2] == pytest.approx(1e-6 + 2e-9)


def test_comparator_deck_runs_the_modes_asked_for():
    header = ".option seed=1\n.temp 27\n.param vdd=1.2\n"
    assert "\nforeach mode 1 0\n" in comparators.deck(header, "/tmp/cells.spice", 2)
    assert "\nforeach mode 0\n" in comparators.deck(header, "/tmp/cells.spice", 2, modes=("low",))


def test_each_ladder_runs_under_its_own_seed(tmp_path, monkeypatch):
    header = (CASES / "model_header.spice").read_text()
    decks = {}

    def fake_run_deck(folder, name, text, minutes=30):
        seed = int(re.search(r"seed=(\d+)", text).group(1))
        decks[seed] = text
        return "".join(f"tap_{code} = {0.2 + seed * 1e-3 + code * 1e-4:.6f}\nvref_{code} = 0.45\n" for code in range(32))

    monkeypatch.setattr(blocks.selsar_run, "run_deck", fake_run_deck)
    found = blocks.ladders(tmp_path, header, "/tmp/cells.spice", [5, 3])
    assert [taps[0] for taps in found] == pytest.approx([0.205, 0.203])
    assert found[1][31] == pytest.approx(0.203 + 31e-4)
    assert all(text.count("_mismatch") == 5 for text in decks.values())
    assert (tmp_path / "seed5").is_dir() and (tmp_path / "seed3").is_dir()


def test_a_ladder_run_missing_a_tap_fails(tmp_path, monkeypatch):
    header = (CASES / "model_header.spice").read_text()
    log = "".join(f"tap_{code} = 0.2\nvref_{code} = 0.45\n" for code in range(32) if code != 7)
    monkeypatch.setattr(blocks.selsar_run, "run_deck", lambda folder, name, text, minutes=30: log)
    with pytest.raises(blocks.RunError, match="tap_7"):
        blocks.ladders(tmp_path, header, "/tmp/cells.spice", [1, 2, 3])


def history_log(errors, shift=0.09):
    lines = [f"bit8_error_lsb_{number} = {error}" for number, error in enumerate(errors)]
    return "\n".join(lines + [f"history_conversions = {len(errors)}",
                              f"history_error_lsb = {max(abs(error) for error in errors)}",
                              f"tap_shift_lsb = {shift}"]) + "\n"


@pytest.mark.parametrize("errors, taken", [
    ([-0.2, -0.5, 0.1, -0.65, -0.4, 0.3, 0.0, 0.05, -0.1, 0.2], -0.65),
    ([0.2, 0.5, -0.1, 0.65, 0.4, -0.3, 0.0, -0.05, 0.1, -0.2], 0.65),
])
def test_history_takes_the_largest_error_with_its_sign(tmp_path, monkeypatch, errors, taken):
    decks = []

    def fake_run_deck(folder, name, text, minutes=30):
        decks.append(text)
        return history_log(errors)

    monkeypatch.setattr(blocks.selsar_run, "run_deck", fake_run_deck)
    found = blocks.history(tmp_path, ".temp 27\n", "/tmp/cells.spice")
    assert found["bit8_history_v"] == pytest.approx(taken * blocks.LSB)
    assert found["history_errors_lsb"] == errors and found["history_error_lsb"] == abs(taken)
    assert "$ROOT" not in decks[0] and ".include /tmp/cells.spice" in decks[0]


def test_a_history_run_missing_a_conversion_fails(tmp_path, monkeypatch):
    log = history_log([0.1] * 10).replace("bit8_error_lsb_7 = 0.1\n", "")
    monkeypatch.setattr(blocks.selsar_run, "run_deck", lambda folder, name, text, minutes=30: log)
    with pytest.raises(blocks.RunError, match="bit8_error_lsb_7"):
        blocks.history(tmp_path, ".temp 27\n", "/tmp/cells.spice")


@pytest.mark.parametrize("edit", [
    ("history_conversions = 10", "history_conversions = 11"),   # one more than printed
    ("history_conversions = 10", "history_conversions = 9.5"),  # not a count
    ("history_conversions = 10\n", ""),                         # no count
    ("history_error_lsb = 0.9", "history_error_lsb = 0.45"),    # not the largest
])
def test_a_garbled_history_count_or_largest_fails(tmp_path, monkeypatch, edit):
    log = history_log([0.1] * 9 + [-0.9]).replace(*edit)
    monkeypatch.setattr(blocks.selsar_run, "run_deck", lambda folder, name, text, minutes=30: log)
    with pytest.raises(blocks.RunError):
        blocks.history(tmp_path, ".temp 27\n", "/tmp/cells.spice")
