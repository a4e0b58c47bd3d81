#!/usr/bin/env python3
"""Codes from the idle deck's waveforms: the conversions after the clock's long stop.

The idle is the longest gap between rising clock edges. Every DONE pulse before it
belongs to the first burst and every one after it to the second; the code error
is judged over the second burst only. The sampling switch's control is also read
over the idle, from 10 ns after the last edge before it to the first edge after it.
"""
import argparse
import sys

import numpy as np

import convert_post
from convert_post import WaveformError

# a gap this many clock periods long or longer counts as an idle
IDLE_PERIODS = 100


def idle_window(time, clock, vdd):
    """Start and end of the longest gap between rising clock edges, and the period."""
    edges = convert_post.rising_edges(time, clock, vdd / 2)
    if len(edges) < 4:
        raise WaveformError("no running clock")
    gaps = np.diff(edges)
    period = float(np.median(gaps))
    longest = int(np.argmax(gaps))
    if gaps[longest] < IDLE_PERIODS * period:
        raise WaveformError(f"no clock stop of {IDLE_PERIODS} periods or more")
    return float(edges[longest]), float(edges[longest + 1]), period


def judge(waves, vdd, before, after):
    """Rows of each burst, the worst code error after the idle and SAMPLE's peak in it."""
    time = waves["time"]
    start, stop, _ = idle_window(time, waves["v(clk)"], vdd)
    _, done, rows = convert_post.decode(waves, vdd)
    first = [row for edge, row in zip(done, rows) if edge < start]
    second = [row for edge, row in zip(done, rows) if edge > stop]
    if len(first) != before or len(second) != after or len(first) + len(second) != len(rows):
        raise WaveformError(
            f"{len(first)} DONE pulses before the idle and {len(second)} after it, {before} and {after} expected"
        )
    inside = (time > start + 10e-9) & (time < stop)
    if not inside.any():
        raise WaveformError("no time points inside the idle")
    sample_peak = float(np.max(waves["v(xdut.xcore.sample)"][inside]))
    worst = max(abs(code - ideal) for _, code, ideal in second)
    return first, second, worst, sample_peak, stop - start


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--before", type=int, required=True, help="conversions expected before the idle")
    parser.add_argument("--after", type=int, required=True, help="conversions expected after the idle")
    parser.add_argument("--data", default=None)
    args = parser.parse_args(argv)
    try:
        vdd, waves = convert_post.load(args.data)
        first, second, worst, sample_peak, length = judge(waves, vdd, args.before, args.after)
    except (WaveformError, ValueError) as error:
        print(f"idle_post: {error}", file=sys.stderr)
        return 1
    print(f"clock stopped for {length * 1e3:.3f} ms")
    for label, rows in (("before the idle", first), ("after the idle", second)):
        for vin, code, ideal in rows:
            print(f"{label}: vin {vin:.6f} V: code {code}, ideal {ideal}, error {code - ideal:+d}")
    print(f"sample_idle_v = {sample_peak:.4f}")
    print(f"code_error_lsb = {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
