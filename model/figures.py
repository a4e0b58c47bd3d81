"""Block figures of one corner, as the model reads them."""
import math

import numpy as np

BITS = 9
CODES = 32


class FigureError(ValueError):
    pass


# name: number of values (1 for a scalar)
SHAPES = {
    "vref_v": 1,
    "bit_f": BITS,
    "ctot_f": 1,
    "fix_f": 1,
    "unit_sigma": 1,
    "taps_v": CODES,
    "offset_high_v": 1,
    "offset_low_v": 1,
    "noise_high_v": 1,
    "noise_low_v": 1,
    "ron_vin_v": None,
    "ron_ohm": None,
    "step_vin_v": None,
    "step_v": None,
    "top_high_f": 1,
    "top_low_f": 1,
    "toggle_vin_v": None,
    "toggle_charge_c": None,
    "toggle_tap_v": None,
    "leak_rise_a": 1,
    "leak_fall_a": 1,
    "temperature_c": 1,
}
# read when present: only the model bench runs the deck that measures it
OPTIONAL = {
    "bit8_history_v": 1,
}


def number(name, value):
    try:
        result = float(value)
    except (TypeError, ValueError) as error:
        raise FigureError(f"{name}: not a number ({value!r})") from error
    if not math.isfinite(result):
        raise FigureError(f"{name}: not finite ({value!r})")
    return result


def vector(name, value, length=None):
    if isinstance(value, (str, bytes)) or not hasattr(value, "__len__"):
        raise FigureError(f"{name}: expected a list of numbers, got {value!r}")
    result = np.array([number(name, item) for item in value], dtype=float)
    if length is not None and len(result) != length:
        raise FigureError(f"{name}: {len(result)} values, expected {length}")
    return result


# what only a moving input or noise needs, left out of a DC comparison
DYNAMIC = ("unit_sigma", "noise_high_v", "noise_low_v", "ron_vin_v", "ron_ohm")


def check(figures, dynamic=True):
    """The figures as floats and arrays; any missing, garbled or implausible one raises.
    With dynamic False the figures of DYNAMIC are neither needed nor returned."""
    needed = [name for name in SHAPES if dynamic or name not in DYNAMIC]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise FigureError(f"missing block figures: {', '.join(missing)}")

    result = {}
    shapes = dict(SHAPES, **OPTIONAL)
    for name in needed + [name for name in OPTIONAL if name in figures]:
        value, length = figures[name], shapes[name]
        result[name] = number(name, value) if length == 1 else vector(name, value, length)

    # physical sense
    for name in ("vref_v", "ctot_f"):
        if result[name] <= 0:
            raise FigureError(f"{name}: {result[name]} is not positive")
    if dynamic:
        dynamic_sense(result)
    if np.any(result["bit_f"] <= 0) or result["bit_f"].sum() >= result["ctot_f"]:
        raise FigureError("bit_f: bit capacitances must be positive and sum below ctot_f")
    if np.any(np.diff(result["taps_v"]) <= 0):
        raise FigureError("taps_v: the tap must rise with the trim code")
    table(result, "step_vin_v", "step_v")
    table(result, "toggle_vin_v", "toggle_charge_c")
    table(result, "toggle_vin_v", "toggle_tap_v")
    if result["top_high_f"] < 0 or result["top_low_f"] < 0:
        raise FigureError("top_high_f, top_low_f: top-plate capacitance must not be negative")
    if result["leak_rise_a"] < 0 or result["leak_fall_a"] < 0:
        raise FigureError("leak: off currents are magnitudes")
    if abs(result.get("bit8_history_v", 0.0)) > 0.05:
        raise FigureError("bit8_history_v: more than 50 mV is not a settling error")
    return result


def table(result, inputs, outputs):
    if len(result[inputs]) < 2 or len(result[inputs]) != len(result[outputs]):
        raise FigureError(f"{inputs}, {outputs}: need two or more matched points")
    if np.any(np.diff(result[inputs]) <= 0):
        raise FigureError(f"{inputs}: input levels must rise")


def dynamic_sense(result):
    for name in ("noise_high_v", "noise_low_v"):
        if result[name] < 0:
            raise FigureError(f"{name}: {result[name]} is negative")
    if result["unit_sigma"] < 0 or result["unit_sigma"] > 0.1:
        raise FigureError(f"unit_sigma: {result['unit_sigma']} is outside 0 to 10%")
    table(result, "ron_vin_v", "ron_ohm")
    if np.any(result["ron_ohm"] <= 0):
        raise FigureError("ron_ohm: on resistance must be positive")
