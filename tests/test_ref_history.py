import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import gen_ref_history  # noqa: E402

PERIOD = 357.142857e-9
EDGE0 = 20e-9
LSB = 0.5 / 1024
GAIN = -10.0
OFFSET = 0.1e-3
TAP = 0.2
# the tap stands 0.12 LSB high at bit 4's decision of conversion 3
KICKED = (3, 9, 0.12)


def errors():
    return [-0.05 * number for number in range(len(gen_ref_history.starts()))]


def instants():
    """(time, top, tap, preamp output) at every decision of every conversion."""
    points = []
    for number, first in enumerate(gen_ref_history.starts()):
        for cycle in range(5, 14):
            time = EDGE0 + (first + cycle - 0.5) * PERIOD
            tap = TAP + (KICKED[2] * LSB if (number, cycle) == KICKED[:2] else 0.0)
            held = {5: -0.3, 12: 2.0, 13: 1.0}.get(cycle, 40.0) * LSB
            error = errors()[number] * LSB if cycle == 5 else 0.0
            points.append((time, tap + held, tap, GAIN * (held - OFFSET + error)))
    return points


def pwl(points):
    rows = ["0 {:.9f}".format(points[0][1])]
    for time, value in points:
        rows.append(f"{time - 20e-9:.12e} {value:.9f} {time + 20e-9:.12e} {value:.9f}")
    return "pwl(" + " ".join(rows) + ")"


def deck(stop_edges=0):
    """ref_history.sp's measurement on sources with a known error in place of the core."""
    text = (ROOT / "benches" / "ref_history.sp").read_text()
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    if stop_edges:
        control = control.replace("$&stop_edge*", f"($&stop_edge - {stop_edges})*")
    points = instants()
    top = pwl([(time, top) for time, top, _, _ in points])
    tap = pwl([(time, tap) for time, _, tap, _ in points])
    out = pwl([(time, 0.35 + out) for time, _, _, out in points])
    return "\n".join([
        "* ref_history measurement on known waveforms",
        f".include {ROOT / 'benches' / 'ref_history_drive.inc'}",
        ".param vdd=1.2 tcyc=357.142857n tedge0=20n",
        ".subckt known_comparator vss",
        f"vpout pout vss {out}",
        "vnout nout vss 0.35",
        ".ends",
        ".subckt known_core vss",
        f"vtop top vss {top}",
        f"vtap tap vss {tap}",
        "xcomp vss known_comparator",
        ".ends",
        "xcore 0 known_core",
        control,
        ".end",
    ]) + "\n"


def run(tmp_path, text):
    (tmp_path / "known.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    return result.stdout + result.stderr


def printed(log, name):
    match = re.search(rf"^{name} = (\S+)$", log, re.MULTILINE)
    assert match, f"{name} not printed"
    return float(match.group(1))


def test_known_errors_and_tap_kick_are_read_back(tmp_path):
    log = run(tmp_path, deck())
    for number, error in enumerate(errors()):
        assert printed(log, f"bit8_error_lsb_{number}") == pytest.approx(error, abs=0.005)
    assert printed(log, "history_conversions") == len(errors()) == 9
    assert printed(log, "history_error_lsb") == pytest.approx(0.40, abs=0.005)
    assert printed(log, "tap_shift_lsb") == pytest.approx(KICKED[2], abs=0.005)


def test_a_run_that_ends_early_does_not_measure(tmp_path):
    log = run(tmp_path, deck(stop_edges=10))
    assert re.search(r"^Error: measure .* out of interval", log, re.MULTILINE)
