#!/usr/bin/env python3
"""spectrum: a coherent sine on the whole converter at the corner, beside the model's nominal die."""
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

import convert_post  # noqa: E402
import selsar_run as sr  # noqa: E402
from model import FigureError, blocks, comparators, metrics, population  # noqa: E402
from model.die import BITS  # noqa: E402
from sim import NOMINAL_TRIM  # noqa: E402

# -1 dBFS, 31 cycles in 64 conversions at 200 kS/s: 96.875 kHz
POINTS = 64
CYCLES = 31
DBFS = -1.0
CHUNKS = 4
RATE = 1 / (14 * sr.PERIOD)
# conversion 0 of a chunk samples on the rising edge that enters its cycle 4
FIRST_SAMPLE = 5 * sr.PERIOD
MISMATCH_SEED = 11
NOISE_SEED = 5
# sampling instants are read off a 5 ns grid, so VIN there is good to a fraction of this
VIN_TOLERANCE = 50e-6


def chunk_source(sine, chunk, per_chunk):
    """vin_src for one chunk: the record's sine, shifted so that the chunk's first sampling
    instant takes the record's sample chunk * per_chunk."""
    phase = 2 * np.pi * sine.frequency * (chunk * per_chunk / RATE - FIRST_SAMPLE)
    degrees = np.degrees(phase) % 360
    return f"vin_src vin_src 0 sin({sine.centre:.7f} {sine.amplitude:.7f} {sine.frequency:.6f} 0 0 {degrees:.9f})"


def chunk(folder, header, netlist, sine, number, per_chunk, vdd):
    """Codes and sampling instants of one chunk, the instants on the record's time axis."""
    sr.write_spiceinit(folder, sr.CONVERSION_SOLVER)
    source = chunk_source(sine, number, per_chunk)
    sr.run_bench_deck(folder, "conversions", sr.run_file(header, netlist, NOMINAL_TRIM, source=(per_chunk, source)),
                      minutes=90)
    waves = convert_post.read_waveforms(Path(folder) / "convert.dat")
    _, done, rows = convert_post.decode(waves, vdd)
    if len(rows) != per_chunk:
        raise sr.RunError(f"chunk {number}: {len(rows)} conversions decoded, {per_chunk} expected")
    instants = np.array(convert_post.sampling_instants(waves, vdd, done))
    record_times = number * per_chunk / RATE + instants - FIRST_SAMPLE
    read = np.array([vin for vin, _, _ in rows])
    expected = sine.value(record_times)
    if np.max(np.abs(read - expected)) > VIN_TOLERANCE:
        raise sr.RunError(f"chunk {number}: VIN at the sampling instants is {np.max(np.abs(read - expected)) * 1e3:.3f} mV "
                          "off the record's sine")
    return [code for _, code, _ in rows], record_times.tolist()


def model_figures(folder, header, netlist):
    """The model's block figures at the corner, with the comparator drawn without mismatch."""
    found, offsets = sr.parallel(
        lambda: blocks.corner(folder, header, netlist, "model", MISMATCH_SEED),
        lambda: comparators.run(sr.run_folder(folder, "comparator"), header, netlist, 1, name="comparator"),
    )
    found["offset_high_v"], found["offset_low_v"] = offsets[0]
    return found


def model_codes(figures, sine, times, thermal):
    """The nominal die's codes for the record's sine at the transistors' sampling instants."""
    die = population.build(figures, NOMINAL_TRIM, thermal=thermal, seed=NOISE_SEED)
    times = np.asarray(times)
    hold = times[:, None] + (0.5 + np.arange(BITS + 1)) * sr.PERIOD
    return die.convert(sine.value(times), sine.slope(times), sine.value(hold), noise=thermal).tolist()


def main():
    folder, header, netlist = sr.bench_inputs()
    sine = population.Sine(DBFS, POINTS, CYCLES, RATE)
    per_chunk = POINTS // CHUNKS
    try:
        vdd = sr.header_vdd(header)
        results = sr.parallel(
            *[(lambda number=number: chunk(sr.run_folder(folder, f"chunk{number}"), header, netlist, sine, number,
                                           per_chunk, vdd)) for number in range(CHUNKS)],
            lambda: model_figures(folder, header, netlist),
        )
        codes = [code for found, _ in results[:CHUNKS] for code in found]
        times = [time for _, found in results[:CHUNKS] for time in found]
        figures = results[CHUNKS]
        quiet = model_codes(figures, sine, times, thermal=False)
        noisy = model_codes(figures, sine, times, thermal=True)
        spectra = {name: (metrics.sndr_db(values, CYCLES), metrics.sfdr_db(values, CYCLES))
                   for name, values in (("transistor", codes), ("model", quiet), ("model_noise", noisy))}
        ideal_trim, _ = population.trim(population.build(figures, NOMINAL_TRIM, dynamic=False))
    except (sr.RunError, convert_post.WaveformError, FigureError, metrics.MetricError, ValueError) as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1

    record = {"points": POINTS, "cycles": CYCLES, "dbfs": DBFS, "rate": RATE, "frequency": sine.frequency,
              "trim": NOMINAL_TRIM, "times": times, "transistor": codes, "model": quiet, "model_noise": noisy}
    (folder / "spectrum.json").write_text(json.dumps(record, indent=1))

    print(f"sine: {DBFS:g} dBFS, {sine.frequency / 1e3:.3f} kHz, {CYCLES} cycles in {POINTS} conversions at "
          f"{RATE / 1e3:.1f} kS/s, {CHUNKS} runs of {per_chunk} conversions from the operating point, trim code "
          f"{NOMINAL_TRIM} (the model's nominal die has an ideal trim code of {ideal_trim:.2f} at this corner)")
    print("the model's die has the schematic's comparator without mismatch; 'model' is noiseless as the "
          "transient is, 'model_noise' adds kT/C and the comparator noise from .noise")
    print("conversion  vin_v  transistor  model  model_noise")
    for number, (time, code, quiet_code, noisy_code) in enumerate(zip(times, codes, quiet, noisy)):
        print(f"{number:3d} {sine.value(time):.6f} {code:5d} {quiet_code:5d} {noisy_code:5d}")
    difference = np.array(codes) - np.array(quiet)
    print(f"codes different from the noiseless model: {np.count_nonzero(difference)} of {POINTS}, "
          f"largest {int(np.max(np.abs(difference)))} LSB")
    for name, (sndr, sfdr) in spectra.items():
        print(f"{name}_sndr_db = {sndr:.3f}")
        print(f"{name}_sfdr_db = {sfdr:.3f}")
    print(f"sndr_difference_db = {spectra['transistor'][0] - spectra['model'][0]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(sr.run_main(main))
