"""Block runs at one corner through the corner's header and the bench's netlist."""
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT / "benches") not in sys.path:
    sys.path.append(str(ROOT / "benches"))

import selsar_run  # noqa: E402
import thresholds  # noqa: E402

RunError = selsar_run.RunError


def mismatch_header(header, seed):
    """The header with the kit's mismatch libraries and a seed of our own."""
    text, count = re.subn(r"^(\.lib \S+corner(?:MOS[lh]v|RES|CAP|HBT)\.lib \w+?)(?:_mismatch)?$",
                          r"\1_mismatch", header, flags=re.MULTILINE)
    if count != 5:
        raise RunError(f"header has {count} of the 5 corner libraries with mismatch models")
    text, count = re.subn(r"(^\.option.*\bseed=)\d+", rf"\g<1>{int(seed)}", text, flags=re.MULTILINE)
    if count != 1:
        raise RunError("header has no seed option")
    return text

UNITS = 200
LSB = selsar_run.LSB


def deck_text(deck, header, netlist):
    """benches/DECK.sp with the corner's header and the netlist after its title line."""
    lines = (ROOT / "benches" / f"{deck}.sp").read_text().splitlines()
    return "\n".join([lines[0], header.rstrip(), f".include {netlist}"] + lines[1:]) + "\n"


def run(folder, deck, header, netlist, name=None, minutes=30):
    return selsar_run.run_deck(folder, name or deck, deck_text(deck, header, netlist), minutes)


def measured(log, name):
    try:
        return selsar_run.measured(log, re.escape(name))
    except ValueError as error:
        raise RunError(f"garbled value for {name}") from error


def array(folder, header, netlist):
    """Bit capacitances (bit 0 first), Cfix and the total on the top plate, in F."""
    log = run(folder, "model_array", header, netlist)
    bits = [measured(log, f"bit{bit}_f") for bit in range(9)]
    return {"bit_f": bits, "fix_f": measured(log, "vss_f"), "ctot_f": measured(log, "ctot_f")}


UNIT_DECK = """\
* model_units: separate unit MIM capacitors of the array's size, one mismatch draw each
{header}
vtop top 0 dc 0 ac 1
{units}
.control
set num_threads=1
set numdgt=9
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
{echoes}
.endc
.end
"""


def unit_sigma(folder, header, count=UNITS):
    """Relative sigma of one unit capacitor from count separate units."""
    units = "\n".join(f"vb{k} b{k} 0 0\nxc{k} top b{k} cap_cmim w=3.65u l=3.65u" for k in range(count))
    echoes = "\n".join(f"let c = imag(i(vb{k})) / omega\necho \"unit_{k} = $&c\"" for k in range(count))
    log = selsar_run.run_deck(folder, "model_units", UNIT_DECK.format(header=header.rstrip(), units=units,
                                                                      echoes=echoes))
    values = np.array([measured(log, f"unit_{k}") for k in range(count)])
    if np.any(values <= 0):
        raise RunError("a unit capacitor read as non-positive")
    return float(values.std(ddof=1) / values.mean()), float(values.mean())


def taps(folder, header, netlist):
    log = run(folder, "model_taps", header, netlist)
    taps_v = [measured(log, f"tap_{code}") for code in range(32)]
    return {"taps_v": taps_v, "vref_v": measured(log, "vref_0")}


def ladders(folder, header, netlist, seeds):
    """The 32 taps of one ladder for each seed, under the kit's mismatch libraries. A seed
    draws the same devices at every corner, so the same seeds pair a ladder at typical with
    itself at the corner."""
    found = selsar_run.parallel(*[
        (lambda seed=seed: taps(selsar_run.run_folder(folder, f"seed{seed}"), mismatch_header(header, seed),
                                netlist))
        for seed in seeds
    ])
    return [figures["taps_v"] for figures in found]


def ron(folder, header, netlist):
    log = run(folder, "model_ron", header, netlist)
    levels = [measured(log, f"ron_level_{k}") for k in range(11)]
    ohms = [measured(log, f"ron_ohm_{k}") for k in range(11)]
    return {"ron_vin_v": levels, "ron_ohm": ohms}


def hold(folder, header, netlist):
    """Off currents of both hold states and the turn-off step at 0.2 V and 0.7 V, from droop.sp."""
    log = run(folder, "droop", header, netlist, name="model_droop")
    return {
        "leak_rise_a": measured(log, "off_leak_case1_na") * 1e-9,
        "leak_fall_a": measured(log, "off_leak_case2_na") * 1e-9,
        "step_vin_v": [0.2, 0.7],
        "step_v": [measured(log, "pedestal_case1_lsb") * LSB, measured(log, "pedestal_case2_lsb") * LSB],
    }


def noise(folder, header, netlist):
    """Comparator input noise of each mode from comp_noise.sp, an estimate from .noise."""
    log = run(folder, "comp_noise", header, netlist, name="model_noise")
    return {"noise_high_v": measured(log, "total_uv_high") * 1e-6,
            "noise_low_v": measured(log, "total_uv_low") * 1e-6}


def corner(folder, header, netlist, tag, seed):
    """Every block figure the model needs at one corner except the comparator offsets."""
    part = os.path.join(folder, tag)
    history_figures, found, ron_figures, noise_figures, (sigma, _) = selsar_run.parallel(
        lambda: history(selsar_run.run_folder(part, "history"), header, netlist),
        lambda: dc(folder, header, netlist, tag),
        lambda: ron(selsar_run.run_folder(part, "ron"), header, netlist),
        lambda: noise(selsar_run.run_folder(part, "noise"), header, netlist),
        lambda: unit_sigma(selsar_run.run_folder(part, "units"), mismatch_header(header, seed)),
    )
    found.update(ron_figures)
    found.update(noise_figures)
    found.update(history_figures)
    found["unit_sigma"] = sigma
    return found


def history(folder, header, netlist):
    """Bit 8's lower-half error after each conversion of ref_history.sp, which prints how many
    it ran. The model takes the largest, with its sign, for every lower-half conversion."""
    text = deck_text("ref_history", header, netlist).replace("$ROOT", str(ROOT))
    log = selsar_run.run_deck(folder, "ref_history", text, minutes=45)
    count = measured(log, "history_conversions")
    if count != int(count) or count < 2:
        raise RunError(f"history_conversions = {count} is not a count of conversions")
    errors = [measured(log, f"bit8_error_lsb_{number}") for number in range(int(count))]
    worst = max(errors, key=abs)
    largest = measured(log, "history_error_lsb")
    if abs(largest - abs(worst)) > 1e-3:
        raise RunError(f"history_error_lsb = {largest} is not the largest of the conversions' errors")
    return {"bit8_history_v": worst * LSB, "history_errors_lsb": errors, "history_error_lsb": largest,
            "history_tap_shift_lsb": measured(log, "tap_shift_lsb")}


def header_temperature(header):
    match = re.search(r"^\.temp\s+(\S+)", header, re.MULTILINE)
    if not match:
        raise RunError("header has no temperature")
    return float(match.group(1))


def dc(folder, header, netlist, tag="model"):
    """The figures a DC conversion needs: array, taps, turn-off step and off currents, the
    top plate's load and the reference toggle."""
    part = os.path.join(folder, tag)
    runs = {"array": array, "taps": taps, "hold": hold, "top": top, "toggle": toggle}
    found = {}
    for figures in selsar_run.parallel(*[
        (lambda name=name, run=run: run(selsar_run.run_folder(part, name), header, netlist))
        for name, run in runs.items()
    ]):
        found.update(figures)
    found["temperature_c"] = header_temperature(header)
    return found


def top(folder, header, netlist):
    """Top-plate capacitance beside the array, averaged over each half's path, which is the
    charge it takes per volt of that path."""
    log = run(folder, "model_top", header, netlist)
    found = {}
    for mode, first in (("high", 0), ("low", 11)):
        levels = np.array([measured(log, f"top_level_{point}") for point in range(first, first + 11)])
        values = np.array([measured(log, f"top_f_{point}") for point in range(first, first + 11)])
        if np.any(values <= 0) or np.any(np.diff(levels) <= 0):
            raise RunError(f"top-plate capacitance in the {mode} mode is garbled")
        area = np.sum((values[1:] + values[:-1]) / 2 * np.diff(levels))
        found[f"top_{mode}_f"] = float(area / (levels[-1] - levels[0]))
    return found


TOGGLE_LEVELS = (0.2, 0.325, 0.45)
TAP_V = 0.2


def search_path(level, toggle, period, delay=0.0):
    """PWL points of TOP over the nine trials of an ideal search from level onto the tap."""
    points = [(0.0, level)]
    kept = 0
    now = level
    for number, bit in enumerate(range(8, -1, -1)):
        edge = toggle + number * period + (delay if number == 0 else 0.0)
        trial = level - (kept + 2 ** bit) * LSB
        points += [(edge, now), (edge + 2e-9, trial)]
        if trial > TAP_V:
            kept += 2 ** bit
        now = trial
    return " ".join(f"{time:.6e} {value:.7f}" for time, value in points)


def toggle(folder, header, netlist):
    """Charge onto the held plate and the tap's shift at the last decision when the reference
    moves from VREF to TAP, at three held levels of the lower half."""
    text = deck_text("model_toggle", header, netlist)
    if ".param hold=0.45 walk=0 " not in text or "vtop top 0 pwl(0 {hold})" not in text:
        raise RunError("model_toggle.sp has no hold parameter or TOP source")
    decks = []
    for number, level in enumerate(TOGGLE_LEVELS):
        held = text.replace(".param hold=0.45 ", f".param hold={level} ")
        path = search_path(level, selsar_run.PERIOD, selsar_run.PERIOD)
        walking = held.replace("walk=0 ", "walk=1 ").replace("vtop top 0 pwl(0 {hold})", f"vtop top 0 pwl({path})")
        decks += [(f"model_toggle{number}", held, "toggle_charge_c"), (f"model_walk{number}", walking, "toggle_tap_shift_v")]

    # each deck in a folder of its own, since they run side by side
    values = selsar_run.parallel(*[
        (lambda name=name, deck=deck, figure=figure:
         measured(selsar_run.run_deck(selsar_run.run_folder(folder, name), name, deck), figure))
        for name, deck, figure in decks
    ])
    charges, shifts = values[0::2], values[1::2]
    return {"toggle_vin_v": list(TOGGLE_LEVELS), "toggle_charge_c": charges, "toggle_tap_v": shifts}
