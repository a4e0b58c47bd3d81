#!/usr/bin/env python3
"""dc8: trim at typical, then eight DC conversions at the corner and their endpoint line."""
import sys

import selsar_run as sr

# mid-code inputs spread over both halves, ends included
CODES = [4, 150, 300, 505, 518, 700, 870, 1019]


def main():
    folder, header, netlist = sr.bench_inputs()
    try:
        ideal, parts = sr.midscale_trim(folder, sr.typical_header(header), netlist)
        trim = sr.nearest_code(ideal)
        print(f"typical midscale error {parts['error_v'] / sr.LSB:+.3f} LSB, ideal trim {ideal:.2f}, used {trim}")

        values = [0.2 + (code + 0.5) * sr.LSB for code in CODES]
        _, rows = sr.conversions(folder, header, netlist, values, trim)
        for vin, code, ideal_code in rows:
            print(f"vin {vin:.6f} V: code {code}, ideal {ideal_code}")
        endpoint = sr.endpoint_error([row[0] for row in rows], [row[1] for row in rows])
    except (sr.RunError, sr.convert_post.WaveformError, KeyError) as error:
        print(f"dc8: {error}", file=sys.stderr)
        return 1
    print(f"trim_code = {trim}")
    print(f"endpoint_lsb = {endpoint:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
