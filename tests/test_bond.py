"""Tests of the bond wire's skin-effect model and its R-L ladder (wurx/bond.py)."""

import math
from pathlib import Path

import numpy as np
import pytest

from wurx import bond

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def test_skin_depth_of_gold():
    # sqrt(rho / (pi f mu0)) = 1.59 um at 2.45 GHz
    assert bond.skin_depth(2.45e9, bond.GOLD_RHO)[0] == pytest.approx(1.586e-6, rel=2e-3)


def test_wire_low_frequency_is_dc_resistance_and_internal_inductance():
    z = bond.wire_z(1e3)[0]
    a = bond.WIRE_D / 2
    assert z.real == pytest.approx(bond.GOLD_RHO * bond.WIRE_L / (math.pi * a * a), rel=1e-4)
    # mu0 l / (8 pi) = 50 pH for 1 mm
    assert z.imag / (2 * math.pi * 1e3) == pytest.approx(50e-12, rel=1e-3)


def test_wire_high_frequency_is_skin_resistance():
    f = 40e9
    z = bond.wire_z(f)[0]
    a = bond.WIRE_D / 2
    rs = bond.GOLD_RHO * bond.WIRE_L / (2 * math.pi * a * bond.skin_depth(f, bond.GOLD_RHO)[0])
    assert z.real == pytest.approx(rs, rel=0.03)
    assert z.imag == pytest.approx(z.real, rel=0.03)
    # R rises as sqrt(f) well above the skin-depth crossover: x4 in f, x2 in R
    r1, r4 = bond.wire_z([10e9, 40e9]).real
    assert r4 / r1 == pytest.approx(2.0, rel=0.03)


def test_ladder_known_answer():
    # 1 + (j w L || 2) with w L = 2 ohm: 1 + (j4 / (2 + j2)) = 2 + j1
    f = 2 / (2 * math.pi * 1e-9)
    z = bond.ladder_z(f, [1.0, 2.0], [1e-9])[0]
    assert z == pytest.approx(2 + 1j, rel=1e-9)
    # DC: R1; far above every corner: the sum of the rungs
    assert bond.ladder_z(1.0, [1.0, 2.0], [1e-9])[0].real == pytest.approx(1.0, rel=1e-6)
    assert bond.ladder_z(1e15, [1.0, 2.0], [1e-9])[0].real == pytest.approx(3.0, rel=1e-6)


def test_time_constants():
    assert bond.time_constants([0.05, 0.2, 0.4], [40e-12, 8e-12]) == pytest.approx([200e-12, 20e-12])


def test_fit_holds_the_band():
    r, l, worst = bond.fit(3)
    assert worst < 0.02
    assert r[0] == pytest.approx(bond.bond_r_dc())
    # the fit is worse with fewer sections
    assert bond.fit(2)[2] > worst


def test_committed_ladder_matches_the_wire():
    r, l = bond.read_ladder((ROOT / "cells" / "package.spice").read_text())
    assert len(l) == 3 and len(r) == 4
    e = bond.errors(r, l, np.logspace(9, math.log10(40e9), 100))
    assert np.max(np.abs(e)) < 0.02
    # at 2.45 GHz about 0.21 ohm, 0.05 ohm at DC
    assert bond.ladder_z(2.45e9, r, l)[0].real == pytest.approx(0.215, rel=0.02)
    assert r[0] == pytest.approx(0.0499, rel=1e-3)


def test_errors_sign_in_both_orders():
    # a ladder of twice the impedance (every R and L doubled) reads +100 % more,
    # one of half -50 %, at each frequency whichever order they are given in
    r, l = bond.read_ladder((ROOT / "cells" / "package.spice").read_text())
    for f in ([2.45e9, 8.44e9], [8.44e9, 2.45e9]):
        base = bond.errors(r, l, f)
        hi = bond.errors([2 * x for x in r], [2 * x for x in l], f)
        lo = bond.errors([x / 2 for x in r], [x / 2 for x in l], f)
        assert hi - 2 * base == pytest.approx([1.0, 1.0], abs=1e-9)
        assert lo - base / 2 == pytest.approx([-0.5, -0.5], abs=1e-9)


def test_every_bond_has_its_loss():
    text = (ROOT / "cells" / "package.spice").read_text()
    body = text[text.index(".subckt package"):]
    bonds = [s.split()[0] for s in body.splitlines() if s.startswith("lb_")]
    losses = [s.split()[0] for s in body.splitlines() if s.split()[-1:] and "bondloss" in s.split("$")[0]]
    assert len(bonds) == 9      # RFIN, VDD, VSS, ITEST, three VSSRF, two VSSLS
    assert len(losses) == len(bonds)


def test_spice_values():
    assert bond.spice_value("37.5p") == pytest.approx(37.5e-12)
    assert bond.spice_value("1k") == pytest.approx(1e3)
    assert bond.spice_value("2meg") == pytest.approx(2e6)
    assert bond.spice_value("0.384") == pytest.approx(0.384)
    with pytest.raises(bond.BondError):
        bond.spice_value("abc")


def test_garbled_ladder_fails():
    with pytest.raises(bond.BondError, match="no .subckt bondloss"):
        bond.read_ladder("* nothing here\n")
    with pytest.raises(bond.BondError, match="not a SPICE value"):
        bond.read_ladder((CASES / "bondloss_garbled.spice").read_text())
    with pytest.raises(bond.BondError, match="lacks"):
        bond.read_ladder(".subckt bondloss a b\nr1 a m1 0.05\nl1 m1 b 37p\n.ends\n")


def test_bad_inputs_fail():
    with pytest.raises(bond.BondError):
        bond.wire_z(-1.0)
    with pytest.raises(bond.BondError):
        bond.ladder_z(1e9, [1.0], [1e-9])
    with pytest.raises(bond.BondError):
        bond.ladder_z(1e9, [1.0, -2.0], [1e-9])


def test_main(tmp_path, capsys):
    assert bond.main([str(ROOT / "cells" / "package.spice")]) == 0
    assert "committed" in capsys.readouterr().out
    assert bond.main([str(tmp_path / "none.spice")]) == 1
    assert bond.main([str(CASES / "bondloss_garbled.spice")]) == 1
