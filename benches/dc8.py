#!/usr/bin/env python3
"""dc8: trim at typical, then eight DC conversions at the corner, their endpoint line and the model's codes."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import selsar_run as sr  # noqa: E402
import thresholds  # noqa: E402
from model import FigureError, blocks, population  # noqa: E402

# mid-code inputs spread over both halves, ends included
CODES = [4, 150, 300, 505, 518, 700, 870, 1019]


def model_codes(folder, header, netlist, trim, typical_parts, values):
    """The nominal die's codes from the corner's block figures, with the transistors' trim."""
    figures = blocks.dc(folder, header, netlist)
    if header == sr.typical_header(header):
        # the trim search has just bisected this comparator at this corner
        high, low = typical_parts["offset_upper_v"], typical_parts["offset_lower_v"]
    else:
        high, low = thresholds.thresholds(folder, header, netlist, trim)
    figures.update(offset_high_v=high, offset_low_v=low)
    die = population.build(figures, trim, dynamic=False)
    print(f"model: thresholds {high * 1e3:+.3f} mV (VREF) and {low * 1e3:+.3f} mV (tap), "
          f"tap {figures['taps_v'][trim]:.6f} V, Ctot {figures['ctot_f'] * 1e12:.3f} pF")
    return [int(code) for code in die.convert(values, noise=False)]


def main():
    folder, header, netlist = sr.bench_inputs()
    try:
        ideal, parts = sr.midscale_trim(folder, sr.typical_header(header), netlist)
        trim = sr.nearest_code(ideal)
        print(f"typical midscale error {parts['error_v'] / sr.LSB:+.3f} LSB, ideal trim {ideal:.2f}, used {trim}")

        values = [0.2 + (code + 0.5) * sr.LSB for code in CODES]
        _, rows = sr.conversions(folder, header, netlist, values, trim)
        endpoint = sr.endpoint_error([row[0] for row in rows], [row[1] for row in rows])

        predicted = model_codes(folder, header, netlist, trim, parts, [row[0] for row in rows])
        for (vin, code, ideal_code), model_code in zip(rows, predicted):
            print(f"vin {vin:.6f} V: code {code}, model {model_code}, ideal {ideal_code}")
        gap = max(abs(code - model_code) for (_, code, _), model_code in zip(rows, predicted))
    except (sr.RunError, sr.convert_post.WaveformError, KeyError, FigureError, ValueError) as error:
        print(f"dc8: {error}", file=sys.stderr)
        return 1
    print(f"trim_code = {trim}")
    print(f"endpoint_lsb = {endpoint:.3f}")
    print(f"model_gap_lsb = {gap}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
