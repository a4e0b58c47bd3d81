#!/usr/bin/env python3
"""Ideal trim codes at tt: the model bench's population against the midscale bench's mismatch samples."""
import argparse
import math
import re
import statistics
import sys
from pathlib import Path

SAMPLES = 8
MEAN_CODES = 0.5
SIGMA_RATIO = 1.5


class InputError(Exception):
    pass


def printed(path, name):
    """The one `name = value` line of a bench log, as a finite number."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise InputError(f"{path}: {error.strerror or error}") from error
    lines = re.findall(rf"^{re.escape(name)}\s*=(.*)$", text, re.MULTILINE)
    if len(lines) != 1:
        raise InputError(f"{path}: {len(lines)} lines of {name}, expected one")
    try:
        value = float(lines[0].strip())
    except ValueError as error:
        raise InputError(f"{path}: garbled {name} ({lines[0].strip()!r})") from error
    if not math.isfinite(value):
        raise InputError(f"{path}: {name} is {value}")
    return value


def model_spread(run):
    log = Path(run) / "spec" / "model" / "tt" / "command.log"
    return printed(log, "trim_code_mean"), printed(log, "trim_code_sigma")


def bench_codes(run):
    spec = Path(run) / "spec" / "midscale"
    return [printed(spec / f"tt_sample_{number}" / "command.log", "trim_code") for number in range(1, SAMPLES + 1)]


def verdict(model_mean, model_sigma, codes):
    """(passed, lines): the means within MEAN_CODES and the sigmas within SIGMA_RATIO either way."""
    bench_mean, bench_sigma = statistics.mean(codes), statistics.stdev(codes)
    if model_sigma <= 0 or bench_sigma <= 0:
        raise InputError(f"a spread of zero (model {model_sigma}, midscale {bench_sigma}) has no ratio")
    difference = model_mean - bench_mean
    ratio = max(model_sigma / bench_sigma, bench_sigma / model_sigma)
    wider = "model" if model_sigma > bench_sigma else "midscale"
    passed = abs(difference) <= MEAN_CODES and ratio <= SIGMA_RATIO
    lines = [
        f"model: mean {model_mean:.3f}, sigma {model_sigma:.3f} (its dies at tt)",
        f"midscale: mean {bench_mean:.3f}, sigma {bench_sigma:.3f} ({len(codes)} samples at tt, "
        f"{min(codes):.2f} to {max(codes):.2f})",
        f"mean difference {difference:+.3f} code (limit {MEAN_CODES}), "
        f"sigma ratio {ratio:.3f}, {wider} wider (limit {SIGMA_RATIO})",
    ]
    return passed, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/selsar", help="sign-off run folder of selsar.toml")
    args = parser.parse_args(argv)
    try:
        model_mean, model_sigma = model_spread(args.run)
        passed, lines = verdict(model_mean, model_sigma, bench_codes(args.run))
    except InputError as error:
        print(f"trim_spread: {error}", file=sys.stderr)
        print("trim_spread: ERROR")
        return 2
    for line in lines:
        print(line)
    print(f"trim_spread: {'PASS' if passed else 'MISS'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
