#!/usr/bin/env python3
"""midscale: the untrimmed die's ideal fractional trim code at typical."""
import os
import sys
from pathlib import Path

import selsar_run as sr


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    sr.write_spiceinit(folder)
    try:
        ideal, parts = sr.midscale_trim(folder, header, netlist)
    except (sr.RunError, KeyError) as error:
        print(f"midscale: {error}", file=sys.stderr)
        return 1
    print(f"midscale_error_lsb = {parts['error_v'] / sr.LSB:.3f}")
    print(f"offset_upper_mv = {parts['offset_upper_v'] * 1e3:.3f}")
    print(f"offset_lower_mv = {parts['offset_lower_v'] * 1e3:.3f}")
    print(f"trim_code = {ideal:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
