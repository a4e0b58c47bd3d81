import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import selsar_run as sr  # noqa: E402
import thresholds as th  # noqa: E402

HEADER = """* tt
.option seed=3
.temp 27
.param vdd=1.2
.param vref=0.45
"""


def search_lines(mode, sign, flip, shift=-4e-7, prior_flip=None, centre=None):
    """Trial lines of an ideal comparator that flips at top - ref = flip, as the deck prints
    them, and the last bracket's middle. The second sign searches about centre."""
    prior_flip = flip if prior_flip is None else prior_flip
    prior = th.PRIOR if sign == "+" else -th.PRIOR
    low, high, steps = -th.SPAN, th.SPAN, th.STEPS
    if sign == "-":
        low, high, steps = centre - th.WINDOW, centre + th.WINDOW, th.NEAR_STEPS
    lines = []
    for step in range(steps):
        middle = (low + high) / 2
        difference = middle + shift
        prior_high = int(difference + prior > prior_flip)
        judged_high = int(difference > flip)
        lines.append(f"trial {mode} {sign} {step} {middle:.10g} {prior_high} {judged_high} {difference:.10g}")
        if judged_high:
            high = middle
        else:
            low = middle
    return lines, (low + high) / 2


def mode_lines(mode, flips, prior_flips=None):
    prior_flips = prior_flips or {}
    first, centre = search_lines(mode, "+", flips[mode, "+"], prior_flip=prior_flips.get((mode, "+")))
    second, _ = search_lines(mode, "-", flips[mode, "-"], prior_flip=prior_flips.get((mode, "-")), centre=centre)
    return {"+": first, "-": second}


def log_of(flips, order=(("high", "+"), ("high", "-"), ("low", "+"), ("low", "-"))):
    lines = ["Circuit: * comparator thresholds, clocked", "prior_comp = 1.2"]
    searches = {mode: mode_lines(mode, flips) for mode in th.MODES}
    for mode, sign in order:
        lines += searches[mode][sign]
    return "\n".join(lines) + "\n"


# the bisection's last bracket
RESOLUTION = 2 * th.SPAN / 2 ** th.STEPS
FLIPS = {("high", "+"): 150e-6, ("high", "-"): 130e-6, ("low", "+"): -400e-6, ("low", "-"): -420e-6}


def test_known_thresholds_and_means():
    upper, lower, parts = th.summarize(log_of(FLIPS))
    assert upper == pytest.approx(140e-6, abs=RESOLUTION / 2)
    assert lower == pytest.approx(-410e-6, abs=RESOLUTION / 2)
    assert parts["high+"] == pytest.approx(150e-6, abs=RESOLUTION / 2)
    assert parts["high-"] == pytest.approx(130e-6, abs=RESOLUTION / 2)
    assert parts["low+"] == pytest.approx(-400e-6, abs=RESOLUTION / 2)
    assert parts["low-"] == pytest.approx(-420e-6, abs=RESOLUTION / 2)


def test_modes_and_signs_are_not_swapped():
    flips = {("high", "+"): 2e-3, ("high", "-"): 1.9e-3, ("low", "+"): -3e-3, ("low", "-"): -3.12e-3}
    upper, lower, parts = th.summarize(log_of(flips))
    assert upper == pytest.approx(1.95e-3, abs=RESOLUTION / 2)
    assert lower == pytest.approx(-3.06e-3, abs=RESOLUTION / 2)
    assert parts["high+"] > parts["high-"]
    assert parts["low+"] > parts["low-"]


def test_block_order_does_not_matter():
    order = (("low", "-"), ("high", "-"), ("low", "+"), ("high", "+"))
    upper, lower, parts = th.summarize(log_of(FLIPS, order))
    assert (upper, lower) == pytest.approx(th.summarize(log_of(FLIPS))[:2])
    assert parts == pytest.approx(th.summarize(log_of(FLIPS))[2])


def test_threshold_at_the_window_edges():
    flips = dict(FLIPS)
    flips["high", "+"], flips["high", "-"] = 0.99 * th.SPAN, 0.99 * th.SPAN - 50e-6
    flips["low", "+"], flips["low", "-"] = -0.99 * th.SPAN + 50e-6, -0.99 * th.SPAN
    _, _, parts = th.summarize(log_of(flips))
    assert parts["high+"] == pytest.approx(0.99 * th.SPAN, abs=RESOLUTION)
    assert parts["low-"] == pytest.approx(-0.99 * th.SPAN, abs=RESOLUTION)


def test_threshold_outside_the_window_fails():
    flips = dict(FLIPS)
    flips["low", "+"] = -1.2 * th.SPAN
    with pytest.raises(sr.RunError, match="outside"):
        th.summarize(log_of(flips))


def test_second_sign_far_from_the_first_fails():
    for shift in (1.5 * th.WINDOW, -1.5 * th.WINDOW):
        flips = dict(FLIPS)
        flips["high", "-"] = flips["high", "+"] + shift
        with pytest.raises(sr.RunError, match="outside"):
            th.summarize(log_of(flips))


def test_second_sign_searched_from_the_wrong_centre_fails():
    lines = log_of(FLIPS).splitlines()
    moved = []
    for line in lines:
        fields = line.split()
        if line.startswith("trial low - "):
            fields[4] = f"{float(fields[4]) + th.WINDOW / 2:.10g}"
        moved.append(" ".join(fields))
    with pytest.raises(sr.RunError, match="bisection"):
        th.summarize("\n".join(moved))


def test_missing_trial_fails():
    lines = log_of(FLIPS).splitlines()
    del lines[5]
    with pytest.raises(sr.RunError):
        th.summarize("\n".join(lines))


def test_empty_log_fails():
    with pytest.raises(sr.RunError):
        th.summarize("ngspice stopped\n")


def test_garbled_number_fails():
    text = log_of(FLIPS).replace("trial high - 3 ", "trial high - 3 nan", 1)
    with pytest.raises(sr.RunError):
        th.summarize(text)


def test_candidate_off_the_bisection_fails():
    lines = log_of(FLIPS).splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("trial low + 4 "))
    fields = lines[index].split()
    fields[4] = f"{float(fields[4]) + 1e-4:.10g}"
    lines[index] = " ".join(fields)
    with pytest.raises(sr.RunError, match="bisection"):
        th.summarize("\n".join(lines))


def test_decision_against_the_input_fails():
    lines = log_of(FLIPS).splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith(f"trial high + {th.STEPS - 1} "))
    fields = lines[index].split()
    fields[6] = "0" if fields[6] == "1" else "1"
    fields[7] = f"{float(fields[7]) + (5e-3 if fields[6] == '0' else -5e-3):.10g}"
    lines[index] = " ".join(fields)
    with pytest.raises(sr.RunError):
        th.summarize("\n".join(lines))


def test_prior_decision_of_the_wrong_sign_fails():
    lines = ["Circuit"]
    for mode in th.MODES:
        searches = mode_lines(mode, FLIPS, {("high", "+"): 5e-3})
        lines += searches["+"] + searches["-"]
    with pytest.raises(sr.RunError, match="prior"):
        th.summarize("\n".join(lines))


def test_deck_sets_trim_and_both_modes():
    text = th.deck(HEADER, "/tmp/cells.spice", trim=21)
    assert "vtrim4 trim4 0 {vdd}" in text and "vtrim2 trim2 0 {vdd}" in text and "vtrim0 trim0 0 {vdd}" in text
    assert "vtrim3 trim3 0 0" in text and "vtrim1 trim1 0 0" in text
    assert ".include /tmp/cells.spice" in text and ".option seed=3" in text
    assert f"set count = {th.STEPS}" in text and f"set count = {th.NEAR_STEPS}" in text
    assert "while $step lt $count" in text and "alter vrefsel dc = 0" in text
    with pytest.raises(sr.RunError):
        th.deck(HEADER, "/tmp/cells.spice", trim=32)


STOP = "doAnalyses: TRAN:  Timestep too small; time = 5.38905e-07, timestep = 1.25e-20: trouble with node \"vref\"\n"
ABORT = "tran simulation(s) aborted\n"


def test_a_retried_stop_is_accepted():
    th.accept_retries(log_of(FLIPS) + "retry high + 12\n" + STOP + ABORT)


def test_a_stop_without_its_retry_fails():
    with pytest.raises(sr.RunError, match="retries"):
        th.accept_retries(log_of(FLIPS) + "retry high + 12\n" + STOP + ABORT + STOP + ABORT)


def test_other_errors_are_not_excused_by_a_retry():
    text = log_of(FLIPS) + "retry low - 3\n" + STOP + ABORT + "Error: measure  judged_comp  find(AT) : out of interval\n"
    with pytest.raises(sr.RunError, match="failed"):
        th.accept_retries(text)


def test_deck_runs_the_modes_asked_for():
    assert "\nforeach mode 1 0\n" in th.deck(HEADER, "/tmp/cells.spice")
    assert "\nforeach mode 0\n" in th.deck(HEADER, "/tmp/cells.spice", modes=("low",))
    assert "\nforeach mode 1\n" in th.deck(HEADER, "/tmp/cells.spice", modes=("high",))
