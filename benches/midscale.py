#!/usr/bin/env python3
"""midscale: the die's ideal trim code at typical, then its midscale error at the corner with that code."""
import os
import sys

import selsar_run as sr

# bracket half-width of the check, so each transition is placed within it
BRACKET_LSB = 0.125


def bracket_check(folder, header, netlist, trim, error, parts):
    """Two pairs of conversions astride the predicted 510/511 and 511/512 transitions.

    On the held top plate the lower transition sits at VREF + os_upper - w - error
    and the upper at VREF + os_upper, and the switch's turn-off step moves both onto
    VIN. Each pair must give the codes either side, which places both within
    BRACKET_LSB and so the computed error within twice that.
    """
    upper = parts["vref_v"] + parts["offset_upper_v"] + parts["pedestal_v"]
    lower = upper - sr.LSB - error
    step = BRACKET_LSB * sr.LSB
    values = [lower - step, lower + step, upper - step, upper + step]
    expected = [510, 511, 511, 512]
    _, rows = sr.conversions(sr.run_folder(folder, "check"), header, netlist, values, trim)
    got = [code for _, code, _ in rows]
    for value, code, want in zip(values, got, expected):
        print(f"check vin {value:.6f} V: code {code}, expected {want}")
    return got == expected


def main():
    folder, header, netlist = sr.bench_inputs()
    check = os.environ.get("SELSAR_MIDSCALE_CHECK") == "1"
    try:
        typical = sr.typical_header(header)
        ideal, parts = sr.midscale_trim(folder / "typical", typical, netlist)
        trim = sr.nearest_code(ideal)
        print(f"typical: midscale error {parts['error_v'] / sr.LSB:+.3f} LSB at code {parts['trim']}, "
              f"offsets {parts['offset_upper_v'] * 1e3:+.3f} and {parts['offset_lower_v'] * 1e3:+.3f} mV")

        if header == typical:
            # At typical the die is the one just measured, so its error moves by the measured step.
            error, held = parts["error_v"] - (trim - parts["trim"]) * parts["step_v"], parts
        else:
            error, held = sr.midscale_error(folder / "corner", header, netlist, trim)
        print(f"corner: midscale error {error / sr.LSB:+.3f} LSB at code {trim}, "
              f"offsets {held['offset_upper_v'] * 1e3:+.3f} and {held['offset_lower_v'] * 1e3:+.3f} mV, "
              f"switch step {held['pedestal_v'] / sr.LSB:+.3f} LSB")
        agreed = bracket_check(folder, header, netlist, trim, error, held) if check else None
    except (sr.RunError, sr.convert_post.WaveformError, KeyError) as error:
        print(f"midscale: {error}", file=sys.stderr)
        return 1
    print(f"trim_code = {ideal:.2f}")
    print(f"trimmed_code = {trim}")
    print(f"trimmed_error_lsb = {abs(error) / sr.LSB:.3f}")
    if agreed is not None:
        print(f"bracket_check = {'agrees' if agreed else 'disagrees'}")
        return 0 if agreed else 1
    return 0


if __name__ == "__main__":
    sys.exit(sr.run_main(main))
