"""Tests of the lot summary (wurx/trimlot.py) on logs built here from
synthetic current curves I(code) = gain * 1.5 mA * (22 + 2 code) / 38."""

import math

import pytest

from wurx import trimlot
from wurx.trim import TrimError

TARGET = 1.5e-3


def log(gain):
    lines = ["synthetic trim bench log (test input)"]
    for t in (27, -40, 85):
        for c in range(16):
            ia = gain * TARGET * (22 + 2 * c) / 38
            lines.append(f"trim_reading temp={t} code={c} echo={c} ia={ia:.9e}")
    return "\n".join(lines)


def test_known_lot():
    parts = [trimlot.part(log(g)) for g in (1.10, 0.90, 1.00)]
    f = trimlot.summary(parts)
    assert f["parts"] == 3 and f["out_of_span"] == 0
    assert f["untrimmed_mean_pct"] == pytest.approx(0.0, abs=1e-9)
    assert f["untrimmed_sigma_pct"] == pytest.approx(10.0, rel=1e-6)
    assert f["untrimmed_least_pct"] == pytest.approx(-10.0, rel=1e-6)
    # gain 0.90: I(15) = 0.9 * 52/38 = 1.2316 of target, I(8) = 0.9: margin up 0.2316/0.9
    assert f["margin_up_pct"] == pytest.approx(100 * (0.9 * 52 / 38 - 1) / 0.9, rel=1e-6)
    # gain 1.10: I(0) = 1.1 * 22/38 = 0.6368: margin down (1 - 0.6368)/1.1
    assert f["margin_down_pct"] == pytest.approx(100 * (1 - 1.1 * 22 / 38) / 1.1, rel=1e-6)


def test_out_of_span_counted_not_trimmed():
    parts = [trimlot.part(log(g)) for g in (0.70, 1.0)]  # 0.7 * 52/38 = 0.958 < 1
    assert parts[0].residual is None and parts[0].margin_up < 0
    f = trimlot.summary(parts)
    assert f["out_of_span"] == 1
    assert f["margin_up_pct"] < 0


def test_worst_residual_in_both_orders():
    a = trimlot.summary(trimlot.part(log(g)) for g in (1.013, 0.987, 1.0))
    b = trimlot.summary(trimlot.part(log(g)) for g in (1.0, 0.987, 1.013))
    assert a["worst_pct"] == b["worst_pct"]
    assert abs(a["worst_pct"]) == pytest.approx(
        max(abs(p.residual) for p in (trimlot.part(log(g)) for g in (1.013, 0.987, 1.0))) * 100
    )


def test_garbled_or_missing_input_fails(tmp_path):
    with pytest.raises(TrimError):
        trimlot.part(log(1.0).replace("ia=1.", "ia=x1.", 1))
    with pytest.raises(TrimError, match="27 C"):
        trimlot.part("trim_reading temp=85 code=0 echo=0 ia=1e-3")
    with pytest.raises(TrimError, match="two parts"):
        trimlot.summary([trimlot.part(log(1.0))])
    assert trimlot.main([str(tmp_path)]) == 1
