#!/usr/bin/env python3
"""Codes from the convert deck's waveforms: conversion cycles and code error."""
import argparse
import os
import sys

import numpy as np

VIN_LOW = 0.2
LSB = 0.5 / 1024
COLUMNS = ["v(vin_src)", "v(clk)", "v(done)"] + [f"v(d{bit})" for bit in range(9, -1, -1)] + [
    "v(xdut.xcore.sample)"
]


class WaveformError(Exception):
    pass


def read_waveforms(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    missing = [name for name in ["time"] + COLUMNS if name not in header]
    if missing:
        raise WaveformError(f"{path} lacks columns {', '.join(missing)}")
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise WaveformError(f"{path} holds no usable rows")
    return {name: data[:, header.index(name)] for name in ["time"] + COLUMNS}


def rising_edges(time, signal, threshold):
    high = signal > threshold
    index = np.nonzero(~high[:-1] & high[1:])[0]
    # linear interpolation between the two samples around the crossing
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def falling_edges(time, signal, threshold):
    return rising_edges(time, -signal, -threshold)


def ideal_code(vin):
    return int(np.clip(np.floor((vin - VIN_LOW) / LSB), 0, 1023))


def decode(waves, vdd):
    """Return the clock period, the DONE edges and a (vin, code, ideal) row per DONE pulse."""
    time = waves["time"]
    half = vdd / 2
    clock = rising_edges(time, waves["v(clk)"], half)
    if len(clock) < 3:
        raise WaveformError("no running clock")
    # the median spacing, so that a stopped clock does not stretch the period
    period = float(np.median(np.diff(clock)))
    done = rising_edges(time, waves["v(done)"], half)
    rows = []
    for edge, instant in zip(done, sampling_instants(waves, vdd, done)):
        # D is read in the middle of the DONE cycle
        at = edge + period / 2
        bits = [np.interp(at, time, waves[f"v(d{bit})"]) > half for bit in range(9, -1, -1)]
        code = int("".join("1" if bit else "0" for bit in bits), 2)
        vin = float(np.interp(instant, time, waves["v(vin_src)"]))
        rows.append((vin, code, ideal_code(vin)))
    return period, done, rows


def sampling_instants(waves, vdd, done):
    """The switch's opening before each DONE edge."""
    opening = falling_edges(waves["time"], waves["v(xdut.xcore.sample)"], vdd / 2)
    instants = []
    for edge in done:
        earlier = opening[opening < edge]
        if len(earlier) == 0:
            raise WaveformError(f"DONE at {edge:.4g} s has no sampling instant before it")
        instants.append(float(earlier[-1]))
    return instants


def load(data=None):
    """The run's supply and waveforms: data, or convert.dat in the run's folder."""
    path = data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "convert.dat")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    return vdd, read_waveforms(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--conversions", type=int, required=True)
    parser.add_argument("--data", default=None)
    args = parser.parse_args(argv)
    try:
        vdd, waves = load(args.data)
        period, done, rows = decode(waves, vdd)
    except (WaveformError, ValueError) as error:
        print(f"convert_post: {error}", file=sys.stderr)
        return 1
    if len(rows) != args.conversions:
        print(f"convert_post: {len(rows)} DONE pulses, {args.conversions} expected", file=sys.stderr)
        return 1
    for vin, code, ideal in rows:
        print(f"vin {vin:.6f} V: code {code}, ideal {ideal}, error {code - ideal:+d}")
    # whole cycles: each DONE edge trails its clock edge by about the same delay
    for gap in np.diff(done):
        print(f"done_cycles = {round(gap / period)}")
    worst = max(abs(code - ideal) for _, code, ideal in rows)
    print(f"code_error_lsb = {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
