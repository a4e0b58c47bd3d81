import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import model  # noqa: E402
from model import FigureError, metrics, population  # noqa: E402
from model.die import LSB, UNIT_F  # noqa: E402

DC8_CODES = [4, 150, 300, 505, 518, 700, 870, 1019]


def figures(**changes):
    """Block figures of a die with design values and the given changes."""
    found = {
        "vref_v": 0.45, "bit_f": list(UNIT_F * 2.0 ** np.arange(9)), "ctot_f": 921.6 * UNIT_F,
        "fix_f": 398 * UNIT_F, "unit_sigma": 0.0, "taps_v": list(0.2 + (np.arange(32) - 16) * 0.52 * LSB),
        "offset_high_v": 0.0, "offset_low_v": 0.0, "noise_high_v": 0.0, "noise_low_v": 0.0,
        "ron_vin_v": [0.2, 0.7], "ron_ohm": [500.0, 500.0], "step_vin_v": [0.2, 0.7], "step_v": [0.0, 0.0],
        "leak_rise_a": 0.0, "leak_fall_a": 0.0, "temperature_c": 27.0, "top_high_f": 0.0, "top_low_f": 0.0,
        "toggle_vin_v": [0.2, 0.45], "toggle_charge_c": [0.0, 0.0], "toggle_tap_v": [0.0, 0.0],
    }
    found.update(changes)
    return found


def nominal_taps():
    return 0.2 + (np.arange(32) - 16) * 0.52 * LSB


def ladders(*shifts_lsb):
    """Ladder samples of the design's taps, each moved as a whole by its shift."""
    return np.array([nominal_taps() + shift * LSB for shift in shifts_lsb])


def quantize(vin):
    return np.clip(np.floor((vin - 0.2) / LSB), 0, 1023).astype(int)


# spectra
def test_ideal_quantizer_gives_the_textbook_sndr():
    sine = population.Sine(dbfs=-1.0)
    codes = quantize(sine.value(sine.times))
    # full scale is the 0.5 V span, so -1 dBFS costs exactly 1 dB of the 6.02 N + 1.76 dB
    assert metrics.sndr_db(codes) == pytest.approx(6.02 * 10 + 1.76 - 1, abs=0.2)


def test_planted_second_harmonic_sets_the_sfdr():
    sine = population.Sine(dbfs=-1.0)
    phase = 2 * np.pi * sine.frequency * sine.times
    spur = sine.amplitude * 10 ** (-75 / 20)
    record = sine.amplitude * np.sin(phase) + spur * np.cos(2 * phase)
    assert metrics.sfdr_db(record) == pytest.approx(75.0, abs=0.5)
    # the spur counts as distortion in the SNDR too
    assert metrics.sndr_db(record) == pytest.approx(75.0, abs=0.5)


def test_spectrum_rejects_a_record_with_no_signal_or_too_short():
    with pytest.raises(metrics.MetricError):
        metrics.sndr_db(np.zeros(4096))
    with pytest.raises(metrics.MetricError):
        metrics.sndr_db([1, 2, 3])
    with pytest.raises(metrics.MetricError):
        population.Sine(points=4096, cycles=1944)


def test_sampling_lag_makes_the_expected_second_harmonic():
    # Ron from 400 to 600 ohm across the range: 178 ohm over the -1 dBFS swing
    die = population.build(figures(ron_vin_v=[0.2, 0.7], ron_ohm=[400.0, 600.0]), 16)
    sine = population.Sine(dbfs=-1.0)
    held = die.held(sine.value(sine.times), sine.slope(sine.times))
    spectrum = np.abs(np.fft.rfft(held - held.mean())) * 2 / len(held)
    omega = 2 * np.pi * sine.frequency
    swing_ohm = 200.0 * 2 * sine.amplitude / 0.5
    expected = swing_ohm * die.ctot * sine.amplitude * omega / 4
    # 2 x 1945 cycles folds to bin 4096 - 3890
    assert spectrum[len(held) - 2 * sine.cycles] == pytest.approx(expected, rel=0.02)


# histogram
def test_ramp_histogram_of_an_ideal_converter_has_no_dnl():
    dnl, inl = metrics.histogram(model.ideal_die().convert(metrics.ramp()))
    assert np.nanmax(np.abs(dnl)) < 1e-9
    assert np.nanmax(np.abs(inl)) < 1e-9
    assert math.isnan(dnl[0]) and math.isnan(dnl[1023])


def test_ramp_histogram_finds_a_planted_missing_code():
    codes = quantize(metrics.ramp())
    codes[codes == 300] = 301
    dnl, _ = metrics.histogram(codes)
    assert dnl[300] == pytest.approx(-1.0)
    assert dnl[301] == pytest.approx(1.0, abs=0.01)
    assert abs(dnl[299]) < 0.01


def test_histogram_rejects_garbled_codes():
    with pytest.raises(metrics.MetricError):
        metrics.histogram(np.array([0.5, 1.5]))
    with pytest.raises(metrics.MetricError):
        metrics.histogram(np.array([0, 1024]))
    with pytest.raises(metrics.MetricError):
        metrics.histogram(np.arange(1024))
    # a ramp that stops short of code 1023
    with pytest.raises(metrics.MetricError, match="overdrive"):
        metrics.histogram(np.repeat(np.arange(1020), 8))


# worst die
def test_worst_is_found_in_both_orders():
    assert metrics.worst([0.2, 0.9, 0.4]) == (1, 0.9)
    assert metrics.worst([0.4, 0.9, 0.2]) == (1, 0.9)
    assert metrics.worst([58.0, 56.0, 57.0], largest=False) == (1, 56.0)
    assert metrics.worst([57.0, 56.0, 58.0], largest=False) == (1, 56.0)
    with pytest.raises(metrics.MetricError):
        metrics.worst([0.2, float("nan")])


# block figures
def test_a_missing_block_figure_fails():
    found = figures()
    del found["taps_v"]
    with pytest.raises(FigureError, match="taps_v"):
        population.build(found, 16)


@pytest.mark.parametrize("name, value", [
    ("ctot_f", "abc"), ("ctot_f", float("nan")), ("bit_f", [1e-15] * 8), ("taps_v", list(np.linspace(0.21, 0.19, 32))),
    ("ron_ohm", [500.0]), ("unit_sigma", -0.01), ("noise_low_v", None),
])
def test_a_garbled_block_figure_fails(name, value):
    with pytest.raises(FigureError):
        population.build(figures(**{name: value}), 16)


# converter
def test_ideal_die_converts_the_dc8_inputs_to_their_codes():
    die = model.ideal_die()
    values = [0.2 + (code + 0.5) * LSB for code in DC8_CODES]
    assert list(die.convert(np.array(values))) == DC8_CODES
    assert [die.convert(value) for value in values] == DC8_CODES


def test_decide_follows_the_reference_and_the_grounded_plates():
    die = model.ideal_die()
    assert die.decide(0.4501, 1, 0) == 1
    assert die.decide(0.4499, 1, 0) == 0
    assert die.decide(0.3, 0, 0) == 1
    # bit 8 takes the plate down by 256 LSB, below the 0.2 V tap
    assert die.decide(0.3, 0, 1 << 8) == 0
    assert die.decide(0.2 + 256.5 * LSB, 0, 1 << 8) == 1


def test_bit_8_at_255_units_shows_at_its_carries():
    die = model.ideal_die()
    die.bits[8] = 255 * UNIT_F
    carries = metrics.carry_dnl(die)
    assert min(carries[256]) == pytest.approx(-1.0, abs=0.05)
    assert min(carries[768]) == pytest.approx(-1.0, abs=0.05)
    # the lower half now ends one unit short of VREF, so code 511 is one LSB wide too many
    assert carries[512][0] == pytest.approx(1.0, abs=0.05)


def test_comparator_offset_moves_its_half():
    die = population.build(figures(offset_high_v=3 * LSB), 16)
    # the upper half starts 3 LSB late, so code 511 is 3 LSB wide
    below, above = metrics.carry_dnl(die)[512]
    assert below == pytest.approx(3.0, abs=0.05)


def test_trim_code_follows_the_midscale_error_with_its_sign():
    ideal, code = population.trim(population.build(figures(offset_high_v=2 * LSB), 16))
    assert ideal == pytest.approx(16 + 2 / 0.52, abs=0.01)
    assert code == 20
    ideal, code = population.trim(population.build(figures(offset_low_v=2 * LSB), 16))
    assert ideal == pytest.approx(16 - 2 / 0.52, abs=0.01)
    assert code == 12
    # a trimmed die is within half a step of the design midscale
    die = population.build(figures(offset_high_v=2 * LSB), 20)
    assert abs(population.midscale_error(die)) < 0.26 * LSB


def test_trim_is_held_in_range():
    _, code = population.trim(population.build(figures(offset_high_v=20 * LSB), 16))
    assert code == 31


def test_population_is_repeatable_and_reports_every_die():
    offsets = np.array([[0.0, 0.0], [1e-4, -1e-4], [-2e-4, 1e-4], [5e-5, 5e-5]])
    args = (figures(unit_sigma=0.003), figures(unit_sigma=0.003), offsets, offsets + 1e-5,
            ladders(0.2, -0.1, 0.0), ladders(0.3, -0.1, 0.0))
    first = population.run(*args, count=6, seed=3)
    again = population.run(*args, count=6, seed=3)
    assert len(first) == 6
    assert [die["midscale_dnl_lsb"] for die in first] == [die["midscale_dnl_lsb"] for die in again]
    # the measured comparators come first
    assert first[1]["offset_high_v"] == pytest.approx(1e-4 + 1e-5)


def test_comparator_population_needs_matched_instances():
    rng = np.random.default_rng(0)
    with pytest.raises(FigureError):
        population.comparator_draws([[0, 0], [1e-4, 0]], [[0, 0], [1e-4, 0]], 10, rng)
    with pytest.raises(FigureError):
        population.comparator_draws(np.zeros((4, 2)), np.zeros((3, 2)), 10, rng)


def test_bit_8_at_255_units_breaks_the_midscale_row_of_every_die():
    offsets = np.array([[0.0, 0.0], [1e-4, -1e-4], [-2e-4, 1e-4]])
    bits = list(UNIT_F * 2.0 ** np.arange(9))
    bits[8] = 255 * UNIT_F
    short = figures(bit_f=bits, unit_sigma=0.003)
    taps = ladders(0.0, 0.1, -0.1)
    dies = population.run(short, short, offsets, offsets, taps, taps, count=3, seed=2)
    assert min(die["midscale_dnl_lsb"] for die in dies) > 0.9
    healthy = figures(unit_sigma=0.003)
    dies = population.run(healthy, healthy, offsets, offsets, taps, taps, count=3, seed=2)
    assert max(die["midscale_dnl_lsb"] for die in dies) < 0.5


def test_off_current_follows_the_drop_across_the_switch():
    die = population.build(figures(leak_rise_a=2e-9, leak_fall_a=1e-10), 16)
    assert die.leak(0.7, 0.4) == pytest.approx(2e-9, rel=1e-6)
    assert die.leak(0.2, 0.5) == pytest.approx(-1e-10, rel=1e-6)
    assert die.leak(0.45, 0.45) == 0.0


def test_droop_raises_the_code_when_vin_sits_above_the_plate():
    vin = 0.2 + 300.5 * LSB
    quiet = population.build(figures(), 16)
    leaky = population.build(figures(leak_rise_a=20e-9), 16)
    # 20 nA over about nine cycles on 19 pF lifts the plate by several LSB
    assert quiet.convert(vin, noise=False) == 300
    assert leaky.convert(vin, noise=False) > 302


def test_reference_toggle_moves_only_the_lower_half():
    ctot = 921.6 * UNIT_F
    lower, upper = 0.2 + 300.5 * LSB, 0.45 + 300.5 * LSB
    # 2 LSB of charge pulled off the plate lowers every lower-half code by 2
    pulled = population.build(figures(toggle_charge_c=[-2 * LSB * ctot] * 2), 16)
    assert pulled.convert(lower, noise=False) == 298
    assert pulled.convert(upper, noise=False) == 812
    # a tap kicked 1 LSB low raises them by 1
    kicked = population.build(figures(toggle_tap_v=[-LSB, -LSB]), 16)
    assert kicked.convert(lower, noise=False) == 301
    assert kicked.convert(upper, noise=False) == 812


def test_top_plate_load_shrinks_the_step_of_its_half():
    loaded = population.build(figures(top_low_f=0.01 * 921.6 * UNIT_F), 16)
    # each unit now moves the plate by LSB / 1.01, so 300.5 LSB holds 303.5 units
    assert loaded.convert(0.2 + 300.5 * LSB, noise=False) == 303
    assert loaded.convert(0.45 + 300.5 * LSB, noise=False) == 812


# ladder samples
def test_a_die_is_trimmed_on_its_own_ladder_sample():
    offsets = np.zeros((3, 2))
    typical = ladders(1.0, 0.0, -1.0)
    corner = ladders(1.5, 0.0, -1.0)
    drawn = population.draws(offsets, offsets, typical, corner, 3, seed=5)
    found = [population.trimmed_die(figures(), figures(), drawn, number, seed=5) for number in range(3)]

    # a tap 1 LSB high ends the lower half 1 LSB late, which the trim takes back in 0.52 LSB steps
    assert found[0][1] == pytest.approx(16 - 1 / 0.52, abs=0.01)
    assert found[1][1] == pytest.approx(16.0, abs=0.01)
    assert found[2][1] == pytest.approx(16 + 1 / 0.52, abs=0.01)
    assert [code for _, _, code in found] == [14, 16, 18]

    # at the corner the die reads its corner sample at the code it was given
    die = found[0][0]
    assert die.tap == pytest.approx(0.2 + (-2 * 0.52 + 1.5) * LSB, abs=1e-9)
    assert population.midscale_error(die) == pytest.approx(-(1.5 - 2 * 0.52) * LSB, abs=0.005 * LSB)


def test_population_reports_the_spread_of_its_trim_codes():
    offsets = np.zeros((3, 2))
    taps = ladders(0.52, 0.0, -0.52)
    dies = population.run(figures(), figures(), offsets, offsets, taps, taps, count=3, seed=1)
    assert [die["ideal_trim"] for die in dies] == pytest.approx([15.0, 16.0, 17.0], abs=0.01)
    assert [die["trim"] for die in dies] == [15, 16, 17]
    mean, sigma = population.trim_spread(dies)
    assert mean == pytest.approx(16.0, abs=0.01)
    assert sigma == pytest.approx(1.0, abs=0.01)


def test_trim_spread_needs_finite_codes_of_two_dies():
    with pytest.raises(FigureError):
        population.trim_spread([{"ideal_trim": 16.0}])
    with pytest.raises(FigureError):
        population.trim_spread([{"ideal_trim": 16.0}, {"ideal_trim": float("nan")}])


def test_dies_beyond_the_samples_follow_their_fit():
    rng = np.random.default_rng(4)
    measured = np.array([[1.0, 2.0, 0.0], [-1.0, -2.0, 0.0], [0.0, 0.0, 3.0], [0.0, 0.0, -3.0]])
    rows = population.normal_fit(measured, 40004, rng)
    assert np.array_equal(rows[:4], measured)
    drawn = rows[4:]
    # the fit's covariance is the samples' own: var 2/3, 8/3 and 6, the first two columns locked
    assert drawn.mean(axis=0) == pytest.approx([0.0, 0.0, 0.0], abs=0.03)
    assert drawn.var(axis=0) == pytest.approx([2 / 3, 8 / 3, 6.0], rel=0.03)
    assert np.allclose(drawn[:, 1], 2 * drawn[:, 0])
    # fewer dies than samples take the first samples only
    assert np.array_equal(population.normal_fit(measured, 2, rng), measured[:2])


def test_drawn_ladders_keep_the_samples_step_and_spread():
    rng = np.random.default_rng(9)
    shifts = np.array([0.6, -0.2, 0.1, -0.5, 0.0])
    typical, corner = population.ladder_draws(ladders(*shifts), ladders(*(shifts + 0.25)), 4005, rng)
    assert np.array_equal(typical[:5], ladders(*shifts))
    errors = (typical[5:, 16] - 0.2) / LSB
    assert errors.std() == pytest.approx(shifts.std(ddof=1), rel=0.05)
    # paired: each drawn die sits 0.25 LSB higher at the corner, and every step is the design's
    assert np.allclose(corner[5:] - typical[5:], 0.25 * LSB)
    assert np.allclose(np.diff(typical[5:], axis=1), 0.52 * LSB)


@pytest.mark.parametrize("typical, corner", [
    (ladders(0.0, 0.1), ladders(0.0, 0.1)),
    (ladders(0.0, 0.1, 0.2), ladders(0.0, 0.1)),
    (ladders(0.0, 0.1, 0.2)[:, :31], ladders(0.0, 0.1, 0.2)[:, :31]),
    (ladders(0.0, 0.1, 0.2)[:, ::-1], ladders(0.0, 0.1, 0.2)[:, ::-1]),
    (ladders(0.0, 0.1, float("nan")), ladders(0.0, 0.1, 0.2)),
])
def test_garbled_ladder_samples_fail(typical, corner):
    with pytest.raises(FigureError, match="ladder taps"):
        population.ladder_draws(typical, corner, 10, np.random.default_rng(0))


def test_a_die_with_falling_taps_fails():
    with pytest.raises(FigureError, match="ladder taps"):
        population.build(figures(), 16, taps=nominal_taps()[::-1])


# reference toggle history
def test_bit_8_history_error_moves_only_the_lower_half_255_256():
    ideal = population.build(figures(), 16)
    late = population.build(figures(bit8_history_v=-0.6 * LSB), 16)
    lower = metrics.carry_dnl(late)[256]
    # a decision that sees 0.6 LSB less gives up bit 8 0.6 LSB late, so code 255 is wider
    assert lower[0] == pytest.approx(0.6, abs=0.05)
    assert lower[1] == pytest.approx(-0.6, abs=0.05)
    assert metrics.carry_dnl(ideal)[256][0] == pytest.approx(0.0, abs=0.05)
    # the upper half decides against VREF and keeps its carries
    assert metrics.carry_dnl(late)[768][0] == pytest.approx(0.0, abs=0.05)
    early = population.build(figures(bit8_history_v=+0.6 * LSB), 16)
    assert metrics.carry_dnl(early)[256][0] == pytest.approx(-0.6, abs=0.05)


@pytest.mark.parametrize("value", [float("nan"), "0.1 mV", 0.06])
def test_a_garbled_history_error_fails(value):
    with pytest.raises(FigureError, match="bit8_history_v"):
        population.build(figures(bit8_history_v=value), 16)
