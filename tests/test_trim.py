"""Tests of the tester's trim procedure (wurx/trim.py).

Inputs are synthetic current curves and logs in tests/cases/, written for
these tests: I(code) = gain * 1.5 mA * (16 + code) / 24.
"""

import json
import math
from pathlib import Path

import pytest

from wurx import trim
from wurx.trim import Reading, TrimError

CASES = Path(__file__).parent / "cases"
CURVES = json.loads((CASES / "trim_curves.json").read_text())
TARGET = CURVES["target_a"]


def curve(gain):
    return {c: Reading(c, gain * 1.5e-3 * (16 + c) / 24) for c in range(16)}


def counting(table):
    """A measurement over a table that also records the codes it was asked."""
    asked = []

    def measure(code):
        asked.append(code)
        return trim.table_measure(table)(code)

    return measure, asked


@pytest.mark.parametrize("part", CURVES["parts"], ids=lambda p: p["name"])
def test_lands_on_known_code(part):
    res = trim.search(trim.table_measure(curve(part["gain"])), TARGET)
    assert res.code == part["expect"]
    step = part["gain"] * 1.5e-3 / 24  # one code's current
    assert abs(res.current - TARGET) <= 0.5 * step + 1e-15


def test_reads_ends_first_then_halves():
    measure, asked = counting(curve(1.10))
    trim.search(measure, TARGET)
    assert asked[:2] == [0, 15]
    assert asked[2] == 7  # (0 + 15) // 2
    assert len(asked) <= 2 + 4  # 4 halvings of 15 codes


def test_keeps_the_nearer_of_the_last_two_lower_and_upper():
    # gain 1.03: codes 7 (-1.3 %) and 8 (+3.0 %) bracket the target, 7 is nearer
    assert trim.search(trim.table_measure(curve(1.03)), TARGET).code == 7
    # gain 1.10: codes 5 (-3.75 %) and 6 (+0.83 %) bracket it, 6 is nearer
    assert trim.search(trim.table_measure(curve(1.10)), TARGET).code == 6


def test_residual_is_at_most_half_a_step_over_a_sweep():
    for k in range(-20, 41):  # gains 0.8 to 1.4, inside the span
        gain = 1.0 + 0.01 * k
        res = trim.search(trim.table_measure(curve(gain)), TARGET)
        step = gain * 1.5e-3 / 24  # one code's current
        assert abs(res.current - TARGET) <= 0.5 * step + 1e-15, gain


@pytest.mark.parametrize("part", CURVES["out_of_span"], ids=lambda p: p["name"])
def test_target_outside_codes_fails_out_of_span(part):
    with pytest.raises(TrimError, match="out of span"):
        trim.search(trim.table_measure(curve(part["gain"])), TARGET)


def test_same_worst_residual_in_both_orders():
    results = [trim.search(trim.table_measure(curve(p["gain"])), TARGET) for p in CURVES["parts"]]
    fwd = trim.worst_residual(results)
    rev = trim.worst_residual(list(reversed(results)))
    assert fwd == rev
    # the worst is the one of largest magnitude, whatever its sign
    assert abs(fwd) == max(abs(r.residual) for r in results)
    assert trim.worst([0.01, -0.03, 0.02]) == -0.03
    assert trim.worst([0.02, -0.03, 0.01][::-1]) == -0.03
    assert trim.worst([-0.01, 0.04, -0.02]) == 0.04
    assert trim.worst([-0.02, 0.04, -0.01]) == 0.04


def test_worst_tie_of_opposite_signs_does_not_follow_the_order():
    # review D7: +2 % and -2 % give the same answer in both orders
    assert trim.worst([0.02, -0.02]) == 0.02
    assert trim.worst([-0.02, 0.02]) == 0.02
    assert trim.worst([0.01, -0.05, 0.05, -0.03]) == 0.05
    assert trim.worst([-0.03, 0.05, -0.05, 0.01]) == 0.05


def test_missing_measurement_fails():
    table = curve(1.0)
    del table[7]
    with pytest.raises(TrimError, match="no reading"):
        trim.search(trim.table_measure(table), TARGET)


def test_measurement_that_returns_nothing_fails():
    with pytest.raises(TrimError, match="not a Reading"):
        trim.search(lambda code: None, TARGET)


def test_wrong_echo_fails():
    table = curve(1.0)
    table[7] = Reading(6, table[7].current)
    with pytest.raises(TrimError, match="echoed code 6"):
        trim.search(trim.table_measure(table), TARGET)


def test_repeated_reading_fails():
    table = curve(1.0)
    table[11] = Reading(11, table[7].current)  # code 11 is read right after code 7: same value, stale
    with pytest.raises(TrimError, match="stale"):
        trim.search(trim.table_measure(table), TARGET)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, "1.5e-3"])
def test_non_finite_reading_fails(bad):
    table = curve(1.0)
    table[7] = Reading(7, bad)
    with pytest.raises(TrimError, match="finite"):
        trim.search(trim.table_measure(table), TARGET)


@pytest.mark.parametrize("factor", [0.29, 3.01])
def test_reading_outside_plausible_range_fails(factor):
    table = curve(1.0)
    table[7] = Reading(7, factor * TARGET)
    with pytest.raises(TrimError, match="outside 0.3 to 3"):
        trim.search(trim.table_measure(table), TARGET)


def test_current_falling_with_code_fails():
    table = {c: Reading(c, 1.5e-3 * (40 - c) / 32) for c in range(16)}
    with pytest.raises(TrimError, match="does not rise"):
        trim.search(trim.table_measure(table), TARGET)


def test_bad_target_fails():
    for t in (0.0, -1e-3, math.nan):
        with pytest.raises(TrimError, match="target"):
            trim.search(trim.table_measure(curve(1.0)), t)


def test_parse_good_log():
    tab = trim.parse_readings((CASES / "trim_log_good.txt").read_text())
    assert sorted(tab) == [-40.0, 27.0, 85.0]
    assert tab[27.0][15] == Reading(15, 1.937e-3)
    assert tab[-40.0][8].current == pytest.approx(1.41e-3)


def test_parse_garbled_log_fails():
    with pytest.raises(TrimError, match="garbled"):
        trim.parse_readings((CASES / "trim_log_garbled.txt").read_text())


def test_parse_empty_log_fails():
    with pytest.raises(TrimError, match="no trim_reading"):
        trim.parse_readings("ngspice stopped before the loop\n")


def test_parse_twice_read_code_fails():
    text = "trim_reading temp=27 code=3 echo=3 ia=1e-3\ntrim_reading temp=27 code=3 echo=3 ia=1.1e-3\n"
    with pytest.raises(TrimError, match="twice"):
        trim.parse_readings(text)


def test_stale_log_is_refused_by_the_search():
    tab = trim.parse_readings((CASES / "trim_log_stale.txt").read_text())[27.0]
    reader = trim._Reader(trim.table_measure(tab), 1.2e-3)
    reader.read(0)
    reader.read(3)
    with pytest.raises(TrimError, match="echoed code 3"):
        reader.read(4)
