"""Tests of the trim bench's figures (wurx/trimbench.py) on synthetic tables."""

import math

import pytest

from wurx import trimbench
from wurx.trim import Reading, TrimError


def table(gain):
    return {c: Reading(c, gain * 1.5e-3 * (16 + c) / 24) for c in range(16)}


def lot(g27, g_cold, g_hot):
    return {27.0: table(g27), -40.0: table(g_cold), 85.0: table(g_hot)}


def test_known_figures():
    # gain 1.10 at 27 C trims to code 6 (I = 1.5125 mA, +0.833 %)
    f = trimbench.figures(lot(1.10, 1.10 * 0.95, 1.10 * 1.02))
    assert f["code"] == 6
    assert f["error_pct"] == pytest.approx(100 * (1.10 * 22 / 24 - 1), rel=1e-9)
    assert f["untrimmed_pct"] == pytest.approx(10.0, rel=1e-9)
    assert f["untrimmed_signed_pct"] == pytest.approx(10.0, rel=1e-9)
    assert f["span_down_pct"] == pytest.approx(100 * 8 / 24, rel=1e-9)  # 33.3 %
    assert f["span_up_pct"] == pytest.approx(100 * 7 / 24, rel=1e-9)  # 29.2 %
    assert f["drift_pct"] == pytest.approx(5.0, rel=1e-9)


def test_untrimmed_keeps_its_sign():
    # a part 10 % low at the mid code prints -10, not +10 (review D4)
    f = trimbench.figures(lot(0.90, 0.90, 0.90))
    assert f["untrimmed_signed_pct"] == pytest.approx(-10.0, rel=1e-9)
    assert f["untrimmed_pct"] == pytest.approx(10.0, rel=1e-9)


def test_drift_takes_the_larger_move_in_both_orders():
    a = trimbench.figures(lot(1.0, 0.97, 1.06))  # cold -3 %, hot +6 %
    b = trimbench.figures(lot(1.0, 1.06, 0.97))  # cold +6 %, hot -3 %
    assert a["drift_pct"] == pytest.approx(6.0, rel=1e-9)
    assert b["drift_pct"] == pytest.approx(6.0, rel=1e-9)
    c = trimbench.figures(lot(1.0, 0.94, 1.03))  # the larger move negative
    assert c["drift_pct"] == pytest.approx(6.0, rel=1e-9)


def test_missing_temperature_fails():
    t = lot(1.0, 1.0, 1.0)
    del t[85.0]
    with pytest.raises(TrimError, match="85"):
        trimbench.figures(t)


def test_missing_code_at_another_temperature_fails():
    t = lot(1.0, 1.0, 1.0)
    del t[-40.0][8]
    with pytest.raises(TrimError, match="no reading"):
        trimbench.figures(t)


def test_wrong_echo_outside_the_search_fails():
    t = lot(1.0, 1.0, 1.0)
    t[85.0][8] = Reading(9, t[85.0][8].current)
    with pytest.raises(TrimError, match="echoed"):
        trimbench.figures(t)


def test_nan_outside_the_search_fails():
    t = lot(1.0, 1.0, 1.0)
    t[-40.0][8] = Reading(8, math.nan)
    with pytest.raises(TrimError, match="finite"):
        trimbench.figures(t)


def test_deck_sets_every_code_and_echoes_it():
    d = trimbench.deck("h.spice", "n.spice", 1.8)
    assert d.count("\nop\n") == 16 * len(trimbench.TEMPS)
    # code 5 = 0101: vt0 and vt2 at vdd
    i = d.index('code=5 ')
    block = d[:i].rsplit("op\n", 1)[0].rsplit("echo", 1)[-1]
    assert "alter vt0 dc=1.8" in block and "alter vt1 dc=0" in block
    assert "alter vt2 dc=1.8" in block and "alter vt3 dc=0" in block


def test_drift_deck_reads_only_the_code_found():
    # the second load (-40 and 85 C) reads the found code alone, twice
    d = trimbench.deck("h.spice", "n.spice", 1.8, temps=trimbench.TEMPS[1:], codes=[6])
    assert d.count("\nop\n") == 2
    assert d.count("code=6 ") == 2 and "code=5 " not in d
    assert "option temp=-40" in d and "option temp=85" in d and "option temp=27" not in d
