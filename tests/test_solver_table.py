import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import solver_table as st  # noqa: E402

HEADER = """* ss_cold
.lib /kit/cornerMOSlv.lib mos_ss
.option seed=1 method=gear reltol=1e-4
.temp -40
"""


def log_of(conversions, input_of=lambda number, cycle: 1e-3 * (cycle - 8), gain=7.0):
    lines = ["Circuit: * selsar solver probe"]
    for number in range(conversions):
        for cycle in st.DECISION_CYCLES:
            value = input_of(number, cycle)
            lines.append(f"decision {number} {cycle} {value:.6e} {gain * value:.6e}")
    return "\n".join(lines) + "\n"


def test_reference_header_tightens_reltol_only():
    text = st.reference_header(HEADER)
    assert ".option seed=1 method=gear reltol=1e-6\n" in text
    assert text.replace("reltol=1e-6", "reltol=1e-4") == HEADER
    with pytest.raises(st.TableError):
        st.reference_header(HEADER.replace(" reltol=1e-4", ""))


def test_decisions_in_order():
    found = st.decisions(log_of(2), 2)
    assert len(found) == 2 and len(found[0]) == 10
    # the MSB first (cycle 4), bit 0 last (cycle 13)
    assert found[1][0] == pytest.approx((-4e-3, -28e-3))
    assert found[1][-1] == pytest.approx((5e-3, 35e-3))


def test_missing_or_garbled_decisions_fail():
    lines = log_of(2).splitlines()
    with pytest.raises(st.TableError):
        st.decisions("\n".join(lines[:-1]), 2)
    with pytest.raises(st.TableError):
        st.decisions(log_of(1), 2)
    with pytest.raises(st.TableError):
        st.decisions(log_of(1).replace("decision 0 5 ", "decision 0 5 x", 1), 1)
    with pytest.raises(st.TableError):
        st.decisions("ngspice stopped\n", 1)


def test_compare_finds_the_largest_error_in_either_order():
    reference = st.decisions(log_of(2), 2)
    moved = st.decisions(log_of(2, lambda number, cycle: 1e-3 * (cycle - 8) + (2e-5 if (number, cycle) == (1, 6) else 0)), 2)
    small = st.decisions(log_of(2, lambda number, cycle: 1e-3 * (cycle - 8) + 5e-6), 2)
    worst_in, worst_out, flipped = st.compare(reference, moved)
    assert worst_in == pytest.approx(2e-5, rel=1e-3) and worst_out == pytest.approx(14e-5, rel=1e-3) and flipped == 0
    assert st.compare(moved, reference)[:2] == pytest.approx((worst_in, worst_out))
    assert st.compare(reference, small)[0] == pytest.approx(5e-6, rel=1e-3)


def test_compare_stops_a_conversion_at_its_first_flip():
    # cycle 8 sits just above zero in the reference and just below it in the other run, so
    # the decision flips and the large errors after it are not counted
    reference = st.decisions(log_of(1, lambda number, cycle: 1e-3 * (cycle - 8) + (1e-6 if cycle == 8 else 0)), 1)
    flipped = st.decisions(log_of(1, lambda number, cycle: 1e-3 * (cycle - 8) - (1e-6 if cycle == 8 else 0)
                                  + (0.1 if cycle > 8 else 0)), 1)
    worst_in, _, count = st.compare(reference, flipped)
    assert count == 1 and worst_in == pytest.approx(0.0, abs=1e-12)


def test_compare_refuses_unlike_runs():
    with pytest.raises(st.TableError):
        st.compare(st.decisions(log_of(2), 2), st.decisions(log_of(1), 1))


def test_table_lists_every_row():
    text = st.table([["tt", "xtrtol2", "0.010", "0.070", 0, 0], ["ff_hot", "today", "0.020", "0.140", 1, 0]])
    assert text.startswith(".. list-table::")
    assert "   * - tt\n     - xtrtol2\n     - 0.010\n     - 0.070\n     - 0\n     - 0\n" in text
    assert "   * - ff_hot\n     - today\n" in text
