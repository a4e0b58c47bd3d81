#!/usr/bin/env python3
"""model: block runs at the corner and at typical feed the converter model over a population of dies."""
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

import selsar_run as sr  # noqa: E402
from model import FigureError, blocks, comparators, metrics, population  # noqa: E402

DIES = 200
# comparators bisected together in one deck, each with its own mismatch draw
COMPARATORS = 8
MISMATCH_SEED = 11
# trim ladders, one a seed, each run about 4 s of one core
LADDER_SEEDS = tuple(range(21, 37))
POPULATION_SEED = 7


def offsets(folder, header, netlist, tag):
    return comparators.run(folder, blocks.mismatch_header(header, MISMATCH_SEED), netlist, COMPARATORS,
                           name=f"comparators_{tag}")


def ladders(folder, header, netlist, tag):
    return blocks.ladders(sr.run_folder(folder, f"ladders_{tag}"), header, netlist, LADDER_SEEDS)


def main():
    folder, header, netlist = sr.bench_inputs()
    typical_header = sr.typical_header(header)
    at_typical = header == typical_header
    try:
        # every block run at the corner and, away from tt, at typical, side by side
        tasks = [
            lambda: blocks.corner(folder, header, netlist, "corner", MISMATCH_SEED),
            lambda: offsets(sr.run_folder(folder, "comparators_corner"), header, netlist, "corner"),
            lambda: ladders(folder, header, netlist, "corner"),
        ]
        if not at_typical:
            # the trim needs only what a DC conversion needs
            tasks += [
                lambda: blocks.dc(folder, typical_header, netlist, "typical"),
                lambda: blocks.unit_sigma(sr.run_folder(folder, "units_typical"),
                                          blocks.mismatch_header(typical_header, MISMATCH_SEED)),
                lambda: offsets(sr.run_folder(folder, "comparators_typical"), typical_header, netlist, "typical"),
                lambda: ladders(folder, typical_header, netlist, "typical"),
            ]
        results = sr.parallel(*tasks)
        corner, corner_offsets, corner_ladders = results[:3]
        if at_typical:
            typical, typical_offsets, typical_ladders = corner, corner_offsets, corner_ladders
        else:
            typical, (typical["unit_sigma"], _), typical_offsets, typical_ladders = results[3:]
        for tag, found in (("corner", corner_offsets), ("typical", typical_offsets)):
            for number, (high, low) in enumerate(found):
                print(f"{tag}: comparator {number} thresholds {high * 1e3:+.3f} mV (VREF) and {low * 1e3:+.3f} mV (tap)")
        for tag, found in (("corner", corner_ladders), ("typical", typical_ladders)):
            middle = np.array(found)[:, population.TRIM_USED]
            print(f"{tag}: tap at code {population.TRIM_USED} over {len(found)} ladders, "
                  f"mean {middle.mean() * 1e3:.3f} mV, sigma {middle.std(ddof=1) / sr.LSB:.3f} LSB, "
                  f"{middle.min() * 1e3:.3f} to {middle.max() * 1e3:.3f} mV")

        # the nominal die's figures carry the mean of the measured comparators
        for figures, found in ((corner, corner_offsets), (typical, typical_offsets)):
            figures["offset_high_v"], figures["offset_low_v"] = np.mean(found, axis=0).tolist()
        dies = population.run(typical, corner, typical_offsets, corner_offsets, typical_ladders, corner_ladders,
                              count=DIES, seed=POPULATION_SEED)
        trim_mean, trim_sigma = population.trim_spread(dies)
    except (sr.RunError, FigureError, metrics.MetricError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    record = {"corner": corner, "typical": typical, "comparators_corner": corner_offsets,
              "comparators_typical": typical_offsets, "ladders_corner": corner_ladders,
              "ladders_typical": typical_ladders, "seed": POPULATION_SEED, "dies": dies}
    (folder / "model_figures.json").write_text(json.dumps(record, indent=1, default=float))

    print(f"block figures: Ctot {corner['ctot_f'] * 1e12:.3f} pF, unit sigma {corner['unit_sigma'] * 100:.3f} %, "
          f"tap step {np.mean(np.diff(corner['taps_v'])) / sr.LSB:.3f} LSB, "
          f"Ron {min(corner['ron_ohm']):.0f} to {max(corner['ron_ohm']):.0f} ohm, "
          f"comparator noise {corner['noise_high_v'] * 1e6:.1f} and {corner['noise_low_v'] * 1e6:.1f} uV "
          f"(an estimate from .noise)")
    print("bit 8's lower-half error after each conversion of ref_history.sp: "
          + ", ".join(f"{error:+.3f}" for error in corner["history_errors_lsb"])
          + f" LSB; each die takes {corner['bit8_history_v'] / sr.LSB:+.3f} LSB")
    print(f"note: every model figure below is the worst of {len(dies)} dies, each trimmed at tt and 27 C")
    print(f"dies = {len(dies)}")
    ideal = [die["ideal_trim"] for die in dies]
    print(f"ideal trim codes at tt and 27 C: {min(ideal):.2f} to {max(ideal):.2f}, codes given "
          f"{min(die['trim'] for die in dies)} to {max(die['trim'] for die in dies)}")
    print(f"history_error_lsb = {corner['history_error_lsb']:.4f}")
    print(f"trim_code_mean = {trim_mean:.4f}")
    print(f"trim_code_sigma = {trim_sigma:.4f}")
    for name, largest, unit in (("midscale_dnl_lsb", True, "LSB"), ("half_dnl_lsb", True, "LSB"),
                                ("dnl_max_lsb", True, "LSB"), ("inl_max_lsb", True, "LSB"),
                                ("sndr_db", False, "dB"), ("sfdr_db", False, "dB")):
        index, value = metrics.worst([die[name] for die in dies], largest)
        die = dies[index]
        print(f"{name}: worst die {die['die']} (trim {die['trim']}, ideal {die['ideal_trim']:.2f}) "
              f"{value:.3f} {unit}")
        print(f"{name} = {value:.4f}")

    return 0


if __name__ == "__main__":
    sys.exit(sr.run_main(main))
