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


def model_codes(figures, trim, offsets, values):
    """The nominal die's codes from the corner's block figures, with the transistors' trim."""
    high, low = offsets
    figures = dict(figures, offset_high_v=high, offset_low_v=low)
    die = population.build(figures, trim, dynamic=False)
    print(f"model: thresholds {high * 1e3:+.3f} mV (VREF) and {low * 1e3:+.3f} mV (tap), "
          f"tap {figures['taps_v'][trim]:.6f} V, Ctot {figures['ctot_f'] * 1e12:.3f} pF")
    return [int(code) for code in die.convert(values, noise=False)]


def main():
    folder, header, netlist = sr.bench_inputs()
    typical = sr.typical_header(header)
    try:
        # trim at typical beside the corner's block figures, then the conversions beside the
        # corner's thresholds, which need the trim code
        (ideal, parts), figures = sr.parallel(
            lambda: sr.midscale_trim(folder / "typical", typical, netlist),
            lambda: blocks.dc(folder, header, netlist),
        )
        trim = sr.nearest_code(ideal)
        print(f"typical midscale error {parts['error_v'] / sr.LSB:+.3f} LSB, ideal trim {ideal:.2f}, used {trim}")

        values = [0.2 + (code + 0.5) * sr.LSB for code in CODES]
        tasks = [lambda: sr.conversions(sr.run_folder(folder, "conversions"), header, netlist, values, trim)]
        if header != typical:
            tasks.append(lambda: thresholds.thresholds(sr.run_folder(folder, "thresholds"), header, netlist, trim))
        results = sr.parallel(*tasks)
        _, rows = results[0]
        # at typical the trim search has just bisected this comparator at this corner
        offsets = results[1] if header != typical else (parts["offset_upper_v"], parts["offset_lower_v"])
        endpoint = sr.endpoint_error([row[0] for row in rows], [row[1] for row in rows])

        predicted = model_codes(figures, trim, offsets, [row[0] for row in rows])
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
    sys.exit(sr.run_main(main))
