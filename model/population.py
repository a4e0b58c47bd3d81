"""Dies drawn from a corner's block figures, trimmed at typical and measured at the corner."""
import numpy as np

from . import metrics
from .die import BITS, LSB, PERIOD, Die
from .figures import CODES, FigureError, check, number, vector

TRIM_USED = 16
DECISIONS = BITS + 1


def build(figures, trim, units=None, offsets=None, seed=0, thermal=True, dynamic=True, taps=None):
    """A die at one corner. units holds standard-normal draws for bits 0 to 8 and Cfix,
    offsets the comparator's (high, low) thresholds and taps the ladder's 32 taps; without
    them the die is nominal. A die built with dynamic False is for DC inputs and has no
    track lag and no noise."""
    values = check(figures, dynamic)
    if taps is not None:
        taps = vector("ladder taps", taps, CODES)
        if np.any(np.diff(taps) <= 0):
            raise FigureError("ladder taps: the tap must rise with the trim code")
    if not dynamic:
        thermal = False
    bits = values["bit_f"].copy()
    ctot = values["ctot_f"]
    if units is not None:
        sigma = number("unit_sigma", figures.get("unit_sigma"))
        if not 0 <= sigma <= 0.1:
            raise FigureError(f"unit_sigma: {sigma} is outside 0 to 10%")
        units = np.asarray(units, dtype=float)
        if units.shape != (BITS + 1,):
            raise FigureError("unit draws: expected one for each bit and one for Cfix")
        unit_f = bits.sum() / 511
        counts = np.append(2.0 ** np.arange(BITS), values["fix_f"] / unit_f)
        change = sigma * unit_f * np.sqrt(counts) * units
        bits = bits + change[:BITS]
        ctot = ctot + change.sum()
    high, low = (values["offset_high_v"], values["offset_low_v"]) if offsets is None else offsets
    return Die(
        vref=values["vref_v"], bits=bits, ctot=ctot, taps=values["taps_v"] if taps is None else taps, trim=trim,
        offset_high=high, offset_low=low, noise_high=values.get("noise_high_v", 0.0),
        noise_low=values.get("noise_low_v", 0.0),
        ron=(values["ron_vin_v"], values["ron_ohm"]) if dynamic else None,
        step=(values["step_vin_v"], values["step_v"]),
        leak_rise=values["leak_rise_a"], leak_fall=values["leak_fall_a"],
        top_high=values["top_high_f"], top_low=values["top_low_f"],
        toggle=(values["toggle_vin_v"], values["toggle_charge_c"]),
        tap_shift=(values["toggle_vin_v"], values["toggle_tap_v"]),
        history={8: values["bit8_history_v"]} if "bit8_history_v" in values else None,
        temperature_c=values["temperature_c"], thermal=thermal, seed=seed,
    )


def midscale_error(die):
    """Start of the upper half less the end of the lower half, less one LSB, in V, noise-free.

    The lower half's 510/511 transition is found with the MSB held low, so an error of
    more than one LSB either way is still measured and not clipped at a missing code.
    """
    (upper,) = die.transitions([512])
    (lower,) = die.transitions([511], msb=False)
    return upper - lower - LSB


def trim(typical_die):
    """(ideal, code): code used + midscale error / tap step, rounded and held in 0..31."""
    if typical_die.trim != TRIM_USED:
        raise ValueError(f"the trim is found from code {TRIM_USED}")
    step = typical_die.taps[TRIM_USED + 1] - typical_die.taps[TRIM_USED]
    ideal = TRIM_USED + midscale_error(typical_die) / step
    return ideal, int(min(31, max(0, round(ideal))))


def normal_fit(measured, count, rng):
    """count rows: the measured ones first, then draws from a normal fit of them.

    The covariance of 16 ladders in 64 columns is singular, so we draw without factoring
    it. The mean plus standard-normal weights on the centred samples has exactly the
    samples' covariance.
    """
    measured = np.asarray(measured, dtype=float)
    extra = max(0, count - len(measured))
    centred = measured - measured.mean(axis=0)
    weights = rng.standard_normal((extra, len(measured)))
    drawn = measured.mean(axis=0) + weights @ centred / np.sqrt(len(measured) - 1)
    return np.vstack([measured, drawn])[:count]


def paired(name, typical, corner, columns):
    """Matched samples at typical and the corner as float arrays; a garbled set raises."""
    typical = np.asarray(typical, dtype=float)
    corner = np.asarray(corner, dtype=float)
    if typical.ndim != 2 or typical.shape[1] != columns or typical.shape != corner.shape:
        raise FigureError(f"{name}: expected matched samples of {columns} values at typical and the corner")
    if len(typical) < 3:
        raise FigureError(f"{name}: three or more samples are needed for a fit")
    if not (np.all(np.isfinite(typical)) and np.all(np.isfinite(corner))):
        raise FigureError(f"{name}: not finite")
    return typical, corner


def comparator_draws(typical, corner, count, rng):
    """(count, 2) offsets at typical and at the corner. The measured instances come first,
    and the rest are drawn from a normal fit of the four offsets of each measured one."""
    typical, corner = paired("comparator offsets", typical, corner, 2)
    both = normal_fit(np.hstack([typical, corner]), count, rng)
    return both[:, :2], both[:, 2:]


def ladder_draws(typical, corner, count, rng):
    """(count, 32) taps at typical and at the corner. The measured ladders come first, and
    the rest are drawn from a normal fit of the 64 taps of each measured one."""
    typical, corner = paired("ladder taps", typical, corner, CODES)
    if np.any(np.diff(typical, axis=1) <= 0) or np.any(np.diff(corner, axis=1) <= 0):
        raise FigureError("ladder taps: the tap must rise with the trim code")
    both = normal_fit(np.hstack([typical, corner]), count, rng)
    return both[:, :CODES], both[:, CODES:]


class Sine:
    def __init__(self, dbfs=-1.0, points=metrics.POINTS, cycles=metrics.CYCLES, rate=metrics.RATE, centre=0.45):
        if np.gcd(points, cycles) != 1:
            raise metrics.MetricError(f"{cycles} cycles in {points} points is not coherent")
        self.amplitude = metrics.FULL_SCALE_V / 2 * 10 ** (dbfs / 20)
        self.frequency = cycles * rate / points
        self.cycles = cycles
        self.centre = centre
        self.times = np.arange(points) / rate

    def value(self, times):
        return self.centre + self.amplitude * np.sin(2 * np.pi * self.frequency * times)

    def slope(self, times):
        omega = 2 * np.pi * self.frequency
        return omega * self.amplitude * np.cos(omega * times)

    def convert(self, die):
        hold = self.times[:, None] + (0.5 + np.arange(DECISIONS)) * PERIOD
        return die.convert(self.value(self.times), self.slope(self.times), self.value(hold))


def figures_of(die, sine, ramp):
    """Carry DNL, histogram DNL and INL, SNDR and SFDR of one die."""
    carries = metrics.carry_dnl(die)
    dnl, inl = metrics.histogram(die.convert(ramp))
    codes = sine.convert(die)
    return {
        "carry_dnl_lsb": {carry: max(abs(value) for value in pair) for carry, pair in carries.items()},
        "midscale_dnl_lsb": max(abs(value) for pair in carries.values() for value in pair),
        "half_dnl_lsb": max(abs(value) for value in carries[512]),
        "dnl_max_lsb": float(np.nanmax(np.abs(dnl))),
        "inl_max_lsb": float(np.nanmax(np.abs(inl))),
        "sndr_db": float(metrics.sndr_db(codes, sine.cycles)),
        "sfdr_db": float(metrics.sfdr_db(codes, sine.cycles)),
    }


def draws(comparators_typical, comparators_corner, ladders_typical, ladders_corner, count, seed):
    """Unit-capacitor draws, comparator offsets and ladder taps at typical and the corner,
    die by die."""
    if count < 1:
        raise ValueError("no dies")
    rng = np.random.default_rng(seed)
    units = rng.standard_normal((count, BITS + 1))
    offsets_typical, offsets_corner = comparator_draws(comparators_typical, comparators_corner, count, rng)
    taps_typical, taps_corner = ladder_draws(ladders_typical, ladders_corner, count, rng)
    return units, offsets_typical, offsets_corner, taps_typical, taps_corner


def trimmed_die(typical, corner, drawn, number, seed):
    """Die number of a population: trimmed at typical, returned at the corner with its trim."""
    units, offsets_typical, offsets_corner, taps_typical, taps_corner = drawn
    at_typical = build(typical, TRIM_USED, units[number], offsets_typical[number], dynamic=False,
                       taps=taps_typical[number])
    ideal, code = trim(at_typical)
    die = build(corner, code, units[number], offsets_corner[number], seed=seed * 100003 + number,
                taps=taps_corner[number])
    return die, ideal, code


def run(typical, corner, comparators_typical, comparators_corner, ladders_typical, ladders_corner,
        count=200, seed=1):
    """Trim each die at typical, then its figures at the corner; one dict per die."""
    drawn = draws(comparators_typical, comparators_corner, ladders_typical, ladders_corner, count, seed)
    sine = Sine()
    ramp = metrics.ramp()
    dies = []
    for number in range(count):
        die, ideal, code = trimmed_die(typical, corner, drawn, number, seed)
        dies.append(dict(figures_of(die, sine, ramp), die=number, ideal_trim=ideal, trim=code,
                         offset_high_v=float(drawn[2][number][0]),
                         offset_low_v=float(drawn[2][number][1]),
                         tap_v=float(die.tap)))
    return dies


def trim_spread(dies):
    """Mean and sample standard deviation of the dies' ideal trim codes at typical."""
    codes = np.array([number("ideal_trim", die["ideal_trim"]) for die in dies])
    if len(codes) < 2:
        raise FigureError("ideal trim codes: two or more dies are needed for a spread")
    return float(codes.mean()), float(codes.std(ddof=1))
