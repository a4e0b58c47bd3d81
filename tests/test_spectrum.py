import json
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))
import convert_post  # noqa: E402
import spectrum  # noqa: E402
import spectrum_record  # noqa: E402
from model import metrics, population  # noqa: E402

SINE = population.Sine(spectrum.DBFS, spectrum.POINTS, spectrum.CYCLES, spectrum.RATE)


def source_value(line, time):
    """ngspice's sin(VO VA FREQ TD THETA PHASE) at time, with TD and THETA zero."""
    match = re.fullmatch(r"vin_src vin_src 0 sin\((\S+) (\S+) (\S+) 0 0 (\S+)\)", line)
    assert match, line
    offset, amplitude, frequency, degrees = map(float, match.groups())
    return offset + amplitude * np.sin(2 * np.pi * frequency * time + np.radians(degrees))


@pytest.mark.parametrize("chunk", [0, 1, 3])
def test_each_chunk_samples_its_part_of_the_record(chunk):
    line = spectrum.chunk_source(SINE, chunk, 16)
    instants = spectrum.FIRST_SAMPLE + np.arange(16) / spectrum.RATE
    expected = SINE.value((chunk * 16 + np.arange(16)) / spectrum.RATE)
    assert np.max(np.abs(source_value(line, instants) - expected)) < 1e-6


def test_the_record_is_a_minus_one_dbfs_sine_near_97_khz():
    assert SINE.frequency == pytest.approx(96875.0)
    assert SINE.amplitude == pytest.approx(0.25 * 10 ** (-1 / 20))
    line = spectrum.chunk_source(SINE, 2, 16)
    # the next chunk is not the same part of the record
    assert abs(source_value(line, spectrum.FIRST_SAMPLE) - SINE.value(16 / spectrum.RATE)) > 1e-3


def edges_wave(falls, rises_done, vdd=1.2):
    time = np.arange(0, 40e-6, 5e-9)
    sample = np.full(time.shape, vdd)
    for fall in falls:
        sample[(time >= fall) & (time < fall + 500e-9)] = 0.0
    return {"time": time, "v(xdut.xcore.sample)": sample}, np.array(rises_done)


def test_the_sampling_instant_is_the_last_opening_before_done():
    waves, done = edges_wave([1.0e-6, 6.0e-6, 11.0e-6], [5.5e-6, 10.5e-6, 15.5e-6])
    instants = convert_post.sampling_instants(waves, 1.2, done)
    assert instants == pytest.approx([1.0e-6, 6.0e-6, 11.0e-6], abs=5e-9)


def test_done_with_no_opening_before_it_fails():
    waves, done = edges_wave([6.0e-6], [5.5e-6])
    with pytest.raises(convert_post.WaveformError):
        convert_post.sampling_instants(waves, 1.2, done)


# record of a run, written for the tests
def ideal_codes():
    return np.clip(np.floor((SINE.value(SINE.times) - 0.2) / (0.5 / 1024)), 0, 1023).astype(int)


def write_run(folder, codes, log_edit=None, record_edit=None):
    folder.mkdir(parents=True, exist_ok=True)
    record = {"points": 64, "cycles": 31, "frequency": SINE.frequency, "rate": spectrum.RATE,
              "transistor": [int(code) for code in codes["transistor"]],
              "model": [int(code) for code in codes["model"]],
              "model_noise": [int(code) for code in codes["model_noise"]]}
    lines = []
    for run in spectrum_record.RUNS:
        lines.append(f"{run}_sndr_db = {metrics.sndr_db(record[run], 31):.3f}")
        lines.append(f"{run}_sfdr_db = {metrics.sfdr_db(record[run], 31):.3f}")
    lines.append("cpu_seconds: 3654.0")
    log = "\n".join(lines) + "\n"
    if log_edit:
        log = log_edit(log)
    if record_edit:
        record_edit(record)
    (folder / "command.log").write_text(log)
    (folder / "spectrum.json").write_text(json.dumps(record))
    return folder


def noisy(codes, every=3):
    changed = codes.copy()
    changed[::every] += 1
    return changed


def test_a_quantised_sine_reads_its_known_sndr_and_the_difference_takes_its_sign(tmp_path):
    ideal = ideal_codes()
    # an ideal 10-bit quantiser at -1 dBFS: 6.02 * 10 + 1.76 - 1 dB, give or take the short record
    assert 58 < metrics.sndr_db(ideal, 31) < 64
    run = write_run(tmp_path / "tt", {"transistor": noisy(ideal), "model": ideal, "model_noise": ideal})
    figures, cpu, record = spectrum_record.read_run(run)
    assert cpu == 3654.0
    assert figures["transistor_sndr_db"] < figures["model_sndr_db"] - 1
    text = spectrum_record.table([("tt", figures, cpu, record)], "a test run")
    difference = figures["transistor_sndr_db"] - figures["model_sndr_db"]
    assert difference < 0 and f"model's reads {difference:+.2f} dB at tt." in text
    assert "     - 22, at most 1 LSB" in text
    assert "took 61 CPU-minutes" in text
    assert "and the one at tt is." in text


def test_a_close_pair_is_within_the_finding_bound(tmp_path):
    ideal = ideal_codes()
    run = write_run(tmp_path / "run", {"transistor": ideal, "model": ideal, "model_noise": noisy(ideal)})
    figures, cpu, record = spectrum_record.read_run(run)
    text = spectrum_record.table([("ss_cold", figures, cpu, record)], "a test run")
    assert "reads +0.00 dB at ss_cold." in text and "and none is." in text
    assert "     - 0, at most 0 LSB" in text


def test_corners_keep_their_order_and_a_plot_is_drawn(tmp_path, capsys):
    ideal = ideal_codes()
    first = write_run(tmp_path / "ff_hot", {"transistor": ideal, "model": ideal, "model_noise": ideal})
    second = write_run(tmp_path / "tt", {"transistor": noisy(ideal), "model": ideal, "model_noise": ideal})
    out = tmp_path / "table.rst"
    assert spectrum_record.main([str(first), str(second), "-o", str(out), "--plot", str(tmp_path / "p.png"),
                                 "--name", "a test run"]) == 0
    text = out.read_text()
    assert text.index("   * - ff_hot") < text.index("   * - tt")
    assert "from a test run." in text
    assert (tmp_path / "p.png").stat().st_size > 1000


@pytest.mark.parametrize("log_edit, record_edit, message", [
    (lambda log: log.replace("model_sfdr_db", "model_sfdr"), None, "model_sfdr_db printed 0 times"),
    (lambda log: log + "transistor_sndr_db = 60.0\n", None, "printed 2 times"),
    (lambda log: re.sub(r"transistor_sndr_db = \S+", "transistor_sndr_db = nan(ind)", log), None, "unreadable"),
    (lambda log: re.sub(r"^model_sndr_db = \S+", "model_sndr_db = 99.000", log, flags=re.M), None, "not that of its codes"),
    (lambda log: log.replace("cpu_seconds: 3654.0\n", ""), None, "CPU time is missing"),
    (None, lambda record: record["model"].pop(), "expected 64"),
    (None, lambda record: record.pop("rate"), "lacks rate"),
])
def test_a_garbled_run_fails(tmp_path, log_edit, record_edit, message):
    ideal = ideal_codes()
    run = write_run(tmp_path / "run", {"transistor": ideal, "model": noisy(ideal), "model_noise": ideal},
                    log_edit, record_edit)
    with pytest.raises(spectrum_record.RecordError, match=message):
        spectrum_record.read_run(run)


def test_a_missing_run_fails(tmp_path, capsys):
    assert spectrum_record.main([str(tmp_path / "nothing"), "-o", str(tmp_path / "t.rst"),
                                 "--plot", str(tmp_path / "p.png")]) == 1
    assert "cannot read the run" in capsys.readouterr().err
    assert not (tmp_path / "t.rst").exists()
