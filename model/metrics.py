"""Spectral and static figures of converter codes."""
import numpy as np

from .die import LSB

FULL_SCALE_V = 0.5
RATE = 200e3
POINTS = 4096
# odd, so the 4096 samples land on distinct phases (94.97 kHz at 200 kS/s)
CYCLES = 1945


class MetricError(ValueError):
    pass


def spectrum(codes, cycles=CYCLES):
    """Signal, noise-and-distortion and largest spur powers of a coherent record."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) < 16:
        raise MetricError("a spectrum needs one record of 16 or more codes")
    if not 0 < cycles < len(codes) / 2:
        raise MetricError(f"signal bin {cycles} outside the record")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = power[cycles]
    if signal <= 0:
        raise MetricError("no signal in the record")
    rest = power.copy()
    rest[0] = 0
    rest[cycles] = 0
    return signal, rest.sum(), rest.max()


def sndr_db(codes, cycles=CYCLES):
    signal, rest, _ = spectrum(codes, cycles)
    return 10 * np.log10(signal / rest)


def sfdr_db(codes, cycles=CYCLES):
    signal, _, spur = spectrum(codes, cycles)
    return 10 * np.log10(signal / spur)


def histogram(codes, bits=10):
    """DNL and INL in LSB, indexed by code, from a ramp's code density. The end codes
    catch the overrange and are NaN."""
    codes = np.asarray(codes)
    if codes.size == 0 or not np.issubdtype(codes.dtype, np.integer):
        raise MetricError("histogram needs integer codes")
    top = 2 ** bits - 1
    if codes.min() < 0 or codes.max() > top:
        raise MetricError("code outside the converter's range")
    every = np.bincount(codes, minlength=top + 1)
    if every[0] == 0 or every[top] == 0:
        raise MetricError("the ramp does not overdrive both end codes")
    counts = every[1:top].astype(float)
    if counts.mean() < 4:
        raise MetricError("ramp too short: fewer than 4 hits a code")
    inner = counts / counts.mean() - 1
    dnl = np.full(top + 1, np.nan)
    inl = np.full(top + 1, np.nan)
    dnl[1:top] = inner
    inl[1:top] = np.cumsum(inner) - inner / 2
    return dnl, inl


def carry_dnl(die, carries=(256, 512, 768)):
    """|DNL| of the codes either side of each carry, from noise-free transitions, in units
    of the die's own average step between codes 1 and 1023."""
    codes = sorted({1, 1023} | {code + shift for code in carries for shift in (-1, 0, 1)})
    found = dict(zip(codes, die.transitions(codes)))
    step = (found[1023] - found[1]) / 1022
    result = {}
    for carry in carries:
        below = (found[carry] - found[carry - 1]) / step - 1
        above = (found[carry + 1] - found[carry]) / step - 1
        result[carry] = (below, above)
    return result


def worst(values, largest=True):
    """Index and value of the worst entry: the largest, or the smallest when largest is False."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MetricError("no finite figures to pick a worst from")
    index = int(np.argmax(values) if largest else np.argmin(values))
    return index, float(values[index])


def ramp(points_per_code=64, margin_lsb=40, low=0.2, high=0.7):
    """A slow linear ramp over the input range and margin_lsb beyond each end, which covers
    a comparator offset of about 20 mV."""
    count = int(round((high - low) / LSB * points_per_code))
    return np.linspace(low - margin_lsb * LSB, high + margin_lsb * LSB, count + 2 * margin_lsb * points_per_code)
