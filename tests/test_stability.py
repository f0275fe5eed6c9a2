"""Tests of the LNA two-port stability measurement (wurx/stability.py)."""

from pathlib import Path

import numpy as np
import pytest
import skrf

from wurx import stability

CASES = Path(__file__).parent / "cases"


def net(*s4):
    s11, s21, s12, s22 = s4
    s = np.array([[[s11, s12], [s21, s22]]], dtype=complex)
    return skrf.Network(frequency=skrf.Frequency.from_f([2.45e9], unit="hz"), s=s, z0=50)


def test_known_answers():
    # a matched 6 dB attenuator: mu = 1 / |S12 S21| = 4
    assert stability.mu(net(0, 0.5, 0.5, 0))[0] == pytest.approx(4.0, rel=1e-12)
    # matched with loop gain 1.44: mu = 1/1.44, potentially unstable
    assert stability.mu(net(0, 1.2, 1.2, 0))[0] == pytest.approx(1 / 1.44, rel=1e-12)
    # unilateral, S11 = S22 = 0.5: (1 - 0.25) / |0.5 - 0.25 * 0.5| = 2
    assert stability.mu(net(0.5, 2, 0, 0.5))[0] == pytest.approx(2.0, rel=1e-12)
    # port 1 is the input: swapping the ports changes mu
    assert stability.mu(net(0.9, 2, 0.1, 0))[0] != pytest.approx(stability.mu(net(0, 0.1, 2, 0.9))[0])


@pytest.mark.parametrize("name", ["lnastab_three.txt", "lnastab_three_reversed.txt"])
def test_least_mu_in_both_orders(name):
    m, f = stability.least(stability.read_network(CASES / name))
    assert m == pytest.approx(1 / 1.44, rel=1e-6)
    assert f == pytest.approx(2e9 if name == "lnastab_three.txt" else 3e9)


def test_garbled_file_fails():
    with pytest.raises(stability.StabilityError, match="garbled"):
        stability.read_network(CASES / "lnastab_garbled.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(stability.StabilityError, match="no S-parameter file"):
        stability.read_network(tmp_path / "lnastab.txt")


def test_main_fails_without_data(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stability.main() == 1
