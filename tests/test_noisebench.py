"""Tests of the noise bench's measurement code (wurx/noisebench.py): the
record's density and shaping, the picks of threshold and levels, the bit
count on FLAG records with known answers, and missing or garbled records."""

import numpy as np
import pytest

from wurx import model
from wurx import noisebench as nb
from tests.test_model import blocks

BIT = nb.BIT


def flag_record(states, vdd=1.8, t0=nb.T_START, dt=10e-9, extra=()):
    """FLAG on a dt grid: before t0 low; bit k held at states[k] (1 high);
    extra: (t_from, t_to, level) spans written over it."""
    t = np.arange(0.0, t0 + len(states) * BIT + 50e-9, dt)
    v = np.zeros_like(t)
    for k, s in enumerate(states):
        v[(t >= t0 + k * BIT) & (t < t0 + (k + 1) * BIT)] = vdd * s
    v[t >= t0 + len(states) * BIT] = vdd * states[-1]
    for a, b, lev in extra:
        v[(t >= a) & (t <= b)] = lev
    return t, v


# ---- the record --------------------------------------------------------


def test_shaped_record_white_variance_and_factor_of_two():
    dt, n = 1e-9, 2**18
    f = np.linspace(0, 0.5 / dt, 11)
    sig = 1e-3
    v = nb.shaped_record(f, np.full_like(f, 2 * sig**2 * dt), n, dt, seed=3)
    assert np.std(v) == pytest.approx(sig, rel=0.02)
    v2 = nb.shaped_record(f, np.full_like(f, 4 * sig**2 * dt), n, dt, seed=3)
    assert np.var(v2) / np.var(v) == pytest.approx(2.0, rel=1e-6)  # same seed, twice the density


def test_shaped_record_band_and_seed():
    dt, n = 1e-9, 2**18
    f = np.array([0.0, 10e6, 10.001e6, 30e6, 30.001e6, 500e6])
    s = np.array([0.0, 0.0, 1e-15, 1e-15, 0.0, 0.0])  # 1e-15 V^2/Hz from 10 to 30 MHz
    v = nb.shaped_record(f, s, n, dt, seed=5)
    assert np.var(v) == pytest.approx(1e-15 * 20e6, rel=0.05)
    spec = np.abs(np.fft.rfft(v)) ** 2
    fk = np.fft.rfftfreq(n, dt)
    assert spec[(fk > 40e6)].sum() < 1e-9 * spec.sum()
    assert np.array_equal(v, nb.shaped_record(f, s, n, dt, seed=5))
    assert not np.array_equal(v, nb.shaped_record(f, s, n, dt, seed=6))


def test_record_density_gives_the_model_ifo_noise():
    f = np.linspace(0, 100e6, 1001)
    g = np.where((f > 1e6) & (f < 80e6), 100.0, 1.0)  # the chain's band
    b = blocks(g_ifc=g, s_rf=np.full_like(f, 1e-18), s_if_own=np.full_like(f, 4e-14))
    fr, s = nb.record_density(b, h_cal=1.0)
    got = np.trapezoid(s * g**2, fr)
    assert got == pytest.approx(np.trapezoid(model.ifo_noise(b), f), rel=1e-9)
    assert np.all(s[g < 10] == 0)  # outside the band (20 dB under the peak)
    _, s2 = nb.record_density(b, h_cal=2.0)
    assert np.allclose(s2, s / 4)  # a drive gain of 2 asks a quarter of the density
    with pytest.raises(nb.NoiseBenchError):
        nb.record_density(b, h_cal=0.0)


# ---- the picks ---------------------------------------------------------


def test_miss_shift_and_levels():
    f = np.linspace(0, 100e6, 1001)
    b = blocks(det_u=0.037, det_bv=5e6, voff=0.017, sigma_os=0.0018, s_if_own=np.full_like(f, 4e-13))
    shift = nb.miss_shift(b)
    assert shift == pytest.approx(3 * 0.0018)  # the threshold raised by the model's 3 sigma
    n = model.samples_per_bit(b)
    t = b.voff + shift
    lv = nb.pick_levels(b, shift)
    assert lv == sorted(lv) and len(set(lv)) == len(nb.MISS_AIMS)
    for p, aim in zip(lv, nb.MISS_AIMS):
        assert model.rates_at(p, b, t, t, n)[0] <= aim
        assert model.rates_at(p - 0.02, b, t, t, n)[0] > aim


def test_watched_samples_share_of_the_bit():
    b = blocks(det_bv=25e6)  # 200 samples a bit
    assert nb.watched_samples(b) == pytest.approx(200 * (BIT - nb.WATCH_FROM) / BIT)


# ---- the count -------------------------------------------------------------


def test_count_known_answer():
    # bits: on off on off on off; on bit 2 missed (FLAG low), off bit 3 false
    states = [1, 0, 0, 1, 1, 0]
    t, v = flag_record(states)
    c = nb.count_bits(t, v, 0.9, nb.T_START, 6)
    assert c == dict(on=3, miss=1, off=3, false=1)


def test_count_short_pulse_and_off_edge():
    states = [1, 0, 1, 0]
    t0 = nb.T_START
    # a 5 ns pulse deep in off bit 1 counts; FLAG still high 200 ns into off
    # bit 3 (the off edge of the bit before) does not
    t, v = flag_record(states, dt=1e-9, extra=[(t0 + BIT + 2e-6, t0 + BIT + 2.005e-6, 1.8),
                                               (t0 + 3 * BIT, t0 + 3 * BIT + 200e-9, 1.8)])
    assert nb.count_bits(t, v, 0.9, t0, 4) == dict(on=2, miss=0, off=2, false=1)


def test_count_inverted_flag_swaps_the_counts():
    states = [1, 0, 1, 0]
    t, v = flag_record(states)
    c = nb.count_bits(t, 1.8 - v, 0.9, nb.T_START, 4)
    assert c == dict(on=2, miss=2, off=2, false=2)


def test_count_record_too_short_fails():
    t, v = flag_record([1, 0])
    with pytest.raises(nb.NoiseBenchError):
        nb.count_bits(t, v, 0.9, nb.T_START, 4)


def test_read_flag_missing_garbled_and_unordered(tmp_path):
    with pytest.raises(nb.NoiseBenchError):
        nb.read_flag(tmp_path / "none.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("0 0\n1e-9 zz\n" * 10)
    with pytest.raises(nb.NoiseBenchError):
        nb.read_flag(bad)
    back = tmp_path / "back.txt"
    back.write_text("".join(f"{t:g} 0\n" for t in [0, 2e-9, 1e-9] + [k * 1e-9 for k in range(3, 12)]))
    with pytest.raises(nb.NoiseBenchError):
        nb.read_flag(back)
    good = tmp_path / "good.txt"
    nb.write_record(good, np.linspace(0, 1, 20), 1e-9)
    t, v = nb.read_flag(good)
    assert len(t) == 20 and t[-1] == pytest.approx(19e-9) and v[-1] == pytest.approx(1.0)


def test_main_refuses_uneven_segments(monkeypatch):
    monkeypatch.setattr(nb, "BITS", 2000)
    monkeypatch.setattr(nb, "SEG_BITS", 300)
    assert nb.main() == 2
    monkeypatch.setattr(nb, "SEG_BITS", 25)
    assert nb.main() == 2


def test_cal_deck_enabled_and_segment_enabled_late():
    cal = nb.cal_deck("h.spice", "n.spice", 1.8)
    seg = nb.segment_deck("h.spice", "n.spice", 1.8, 1e-3, 0.005, 4, 11)
    assert "ven en_s 0 1.8" in cal and "calop ready=$&rdy" in cal
    assert "ven en_s 0 pwl(0 0 100n 0 101n 1.8)" in seg
    assert 'filesource (file="record.txt"' in seg and "vos thrc thr 0.005" in seg
