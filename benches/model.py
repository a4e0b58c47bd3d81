#!/usr/bin/env python3
"""model: block runs at the corner and at typical feed the converter model over a population of dies."""
import json
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

import selsar_run as sr  # noqa: E402
from model import FigureError, blocks, comparators, metrics, population  # noqa: E402

DIES = 200
# comparators bisected together in one deck, each with its own mismatch draw
COMPARATORS = 4
MISMATCH_SEED = 11
POPULATION_SEED = 7


def offsets(folder, header, netlist, tag):
    found = comparators.run(folder, blocks.mismatch_header(header, MISMATCH_SEED), netlist, COMPARATORS,
                            name=f"comparators_{tag}")
    for number, (high, low) in enumerate(found):
        print(f"{tag}: comparator {number} thresholds {high * 1e3:+.3f} mV (VREF) and {low * 1e3:+.3f} mV (tap)")
    return found


def main():
    folder, header, netlist = sr.bench_inputs()
    typical_header = sr.typical_header(header)
    at_typical = header == typical_header
    try:
        corner = blocks.corner(folder, header, netlist, "corner", MISMATCH_SEED)
        # the trim needs only what a DC conversion needs
        typical = corner if at_typical else blocks.dc(folder, typical_header, netlist, "typical")
        if not at_typical:
            typical["unit_sigma"], _ = blocks.unit_sigma(folder, blocks.mismatch_header(typical_header,
                                                                                       MISMATCH_SEED))
        corner_offsets = offsets(folder, header, netlist, "corner")
        typical_offsets = corner_offsets if at_typical else offsets(folder, typical_header, netlist, "typical")

        # the nominal die's figures carry the mean of the measured comparators
        for figures, found in ((corner, corner_offsets), (typical, typical_offsets)):
            figures["offset_high_v"], figures["offset_low_v"] = np.mean(found, axis=0).tolist()
        dies = population.run(typical, corner, typical_offsets, corner_offsets, count=DIES, seed=POPULATION_SEED)
    except (sr.RunError, FigureError, metrics.MetricError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    record = {"corner": corner, "typical": typical, "comparators_corner": corner_offsets,
              "comparators_typical": typical_offsets, "seed": POPULATION_SEED, "dies": dies}
    (folder / "model_figures.json").write_text(json.dumps(record, indent=1, default=float))

    print(f"block figures: Ctot {corner['ctot_f'] * 1e12:.3f} pF, unit sigma {corner['unit_sigma'] * 100:.3f} %, "
          f"tap step {np.mean(np.diff(corner['taps_v'])) / sr.LSB:.3f} LSB, "
          f"Ron {min(corner['ron_ohm']):.0f} to {max(corner['ron_ohm']):.0f} ohm, "
          f"comparator noise {corner['noise_high_v'] * 1e6:.1f} and {corner['noise_low_v'] * 1e6:.1f} uV "
          f"(an estimate from .noise)")
    print(f"note: every model figure below is the worst of {len(dies)} dies, each trimmed at tt and 27 C")
    print(f"dies = {len(dies)}")
    for name, largest, unit in (("midscale_dnl_lsb", True, "LSB"), ("half_dnl_lsb", True, "LSB"),
                                ("dnl_max_lsb", True, "LSB"), ("inl_max_lsb", True, "LSB"),
                                ("sndr_db", False, "dB"), ("sfdr_db", False, "dB")):
        index, value = metrics.worst([die[name] for die in dies], largest)
        die = dies[index]
        print(f"{name}: worst die {die['die']} (trim {die['trim']}, ideal {die['ideal_trim']:.2f}) "
              f"{value:.3f} {unit}")
        print(f"{name} = {value:.4f}")

    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_minutes = {sum(usage.ru_utime + usage.ru_stime for usage in used) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
