#!/usr/bin/env python3
"""sim: three conversions from the operating point with the nominal trim, printing inputs and codes."""
import sys

import selsar_run as sr

# lower half, just above midscale and upper half, each the middle of an ideal code
CODES = [150, 520, 870]
NOMINAL_TRIM = 16


def main():
    folder, header, netlist = sr.bench_inputs()
    values = [0.2 + (code + 0.5) * sr.LSB for code in CODES]
    try:
        _, rows = sr.conversions(folder, header, netlist, values, NOMINAL_TRIM)
    except (sr.RunError, sr.convert_post.WaveformError, KeyError) as error:
        print(f"sim: {error}", file=sys.stderr)
        return 1
    for vin, code, ideal in rows:
        print(f"vin {vin:.6f} V: code {code}, ideal {ideal}, error {code - ideal:+d}")
    print(f"code_error_lsb = {max(abs(code - ideal) for _, code, ideal in rows)}")
    return 0


if __name__ == "__main__":
    sys.exit(sr.run_main(main))
