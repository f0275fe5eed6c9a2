"""Tests of the receiver's model (wurx/model.py) and the model bench's
measurement code (wurx/modelbench.py): signals with known answers, cases
computed by hand, and missing or garbled inputs that must fail."""

import math
from pathlib import Path

import numpy as np
import pytest

from wurx import model
from wurx import modelbench as mb

CASES = Path(__file__).parent / "cases"


def blocks(**kw):
    """A corner of round numbers: flat noise of 4e-16 V^2/Hz differential at
    IFO from 0 to 100 MHz (per side 1e-16), unity noise gain."""
    f = np.linspace(0, 100e6, 1001)
    p = dict(
        g_lna=10.0, pin_ratio=0.5, trim_eps=0.0, lna_alpha=0.5, i_code8=1.0, g_mix=1.0,
        g_if=[10.0, 10.0], a_sat=[100.0, 100.0], det_u=1.0, det_eta=1.0, det_bv=1e6,
        voff=0.01, hyst=0.002, sigma_os=0.001, noise_f=f, s_rf=np.zeros_like(f),
        g_ifc=np.ones_like(f), s_if_own=np.full_like(f, 4e-16),
    )
    p.update(kw)
    return model.Blocks(**p)


# ---- stages ----------------------------------------------------------------


def test_pin_amplitude():
    # -70 dBm into a matched 50 ohm pin: sqrt(2 * 50 * 1e-10) = 0.1 mV peak
    assert model.pin_amplitude(-70, 0.5) == pytest.approx(1e-4, rel=1e-9)
    assert model.pin_amplitude(-64, 0.5) == pytest.approx(1e-4 * 10 ** (6 / 20), rel=1e-9)


def test_detector_law_limits():
    u = 0.037
    # a << U: eta a^2 / (4U)
    assert model.det_step(1e-3, u, 0.8) == pytest.approx(0.8 * 1e-6 / (4 * u), rel=1e-3)
    # a >> U: a - U ln sqrt(2 pi a / U)
    a = 1.0
    assert model.det_step(a, u, 1.0) == pytest.approx(a - u * math.log(math.sqrt(2 * math.pi * a / u)), rel=1e-3)
    # slope at small a: eta a / (2U)
    assert model.det_slope(1e-3, u, 1.0) == pytest.approx(1e-3 / (2 * u), rel=1e-3)


def test_ifamp_gain_and_limit():
    assert model.ifamp(1e-6, 5.0, 0.4) == pytest.approx(5e-6, rel=1e-6)
    assert model.ifamp(1.0, 5.0, 0.4) == pytest.approx(0.4, rel=1e-6)
    assert model.ifamp(-1.0, 5.0, 0.4) == pytest.approx(-0.4, rel=1e-6)


def test_small_signal_gain():
    b = blocks()
    # 10 x 1 x 10 x 10 = 1000: 60 dB, and the same at -70 dBm (far from the limit)
    assert model.small_signal_gain_db(b) == pytest.approx(60.0, abs=1e-9)
    assert model.conversion_gain_db(-70, b) == pytest.approx(60.0, abs=1e-4)
    # limited: a_sat 0.1 V, -20 dBm gives 2.2 V unlimited: gain far down
    lim = blocks(a_sat=[100.0, 0.1])
    assert model.conversion_gain_db(-20, lim) < 40


def test_trimmed_lna_gain():
    # code 8 draws 4 % over target; trimmed to 2 % under; gain as I^0.5
    b = blocks(i_code8=1.04, trim_eps=0.02, lna_alpha=0.5)
    assert model.lna_gain(b) == 10.0
    assert model.lna_gain(b, trimmed=True) == pytest.approx(10 * math.sqrt(0.98 / 1.04), rel=1e-12)
    # the residual's sign does not help the part: +2 % is taken as -2 %
    assert model.lna_gain(blocks(i_code8=1.04, trim_eps=-0.02), trimmed=True) == pytest.approx(
        model.lna_gain(b, trimmed=True), rel=1e-12)


def test_thresholds_sign():
    b = blocks(voff=0.017, sigma_os=0.002)
    t_rise, t_fall, h = model.thresholds(b)
    assert t_rise == pytest.approx(0.023) and t_fall == pytest.approx(0.011) and h == 0.002


# ---- noise and rates -------------------------------------------------------


def test_noise_per_side_flat():
    var, s1_if, s1_sq = model.noise_per_side(blocks())
    assert var == pytest.approx(1e-16 * 100e6, rel=1e-9)
    assert s1_if == pytest.approx(1e-16, rel=1e-9)
    assert s1_sq == pytest.approx(1e-32 * 100e6, rel=1e-9)
    # the RF part: g_mix^2 s_rf g_ifc^2, here 2^2 * 1e-16 * 1
    f = np.linspace(0, 100e6, 1001)
    b = blocks(g_mix=2.0, s_rf=np.full_like(f, 1e-16), s_if_own=np.zeros_like(f))
    assert model.noise_per_side(b)[0] == pytest.approx(1e-16 * 100e6, rel=1e-9)


def test_det_stats_by_hand():
    # U = 1 V: the law is quadratic, step = eta P / (2U) with P = a^2/2 + sigma^2
    b = blocks()
    var, s1_if, s1_sq = 1e-8, 1e-16, 1e-24
    a = 0.05
    m, s = model.det_stats(a, var, s1_if, s1_sq, b)
    p = a * a / 2 + var
    assert m == pytest.approx(p / 2, rel=1e-3)
    sd = 0.5 * math.sqrt((2 * a * a * s1_if + 2 * s1_sq) * 1e6)
    assert s == pytest.approx(sd, rel=1e-3)
    m0, s0 = model.det_stats(0.0, var, s1_if, s1_sq, b)
    assert m0 == pytest.approx(var / 2, rel=1e-3)
    assert s0 == pytest.approx(0.5 * math.sqrt(2e-24 * 1e6), rel=1e-3)


def test_flag_chain_by_hand():
    # from low, never falling: low after n samples is (1 - p_up)^n
    assert model.flag_low_after(0.5, 0.0, 3) == pytest.approx(0.125)
    # one sample: low unless it rose
    assert model.flag_low_after(0.3, 0.2, 1) == pytest.approx(0.7)
    # many samples: the chain's rest, p_down / (p_up + p_down)
    assert model.flag_low_after(0.1, 0.3, 500) == pytest.approx(0.75)
    assert model.flag_low_after(0.0, 0.0, 50) == 1.0


def test_rates_by_hand():
    # miss: m1 3 sigma over T_rise (p_up = Q(-3) = 0.99865), h = 1 sigma:
    # p_down = Q(4) = 3.1671e-5; after 100 samples the chain's rest p_down/(p_up+p_down)
    assert model.miss_rate(0.020, 0.002, 0.014, 0.002, 100) == pytest.approx(3.1713e-5, rel=1e-3)
    # the other sign: m1 3 sigma under T_rise: p_up = Q(3), p_down = Q(-2): FLAG low
    assert model.miss_rate(0.014, 0.002, 0.020, 0.002, 100) == pytest.approx(0.97725 / 0.97860, rel=1e-4)
    # the old one-decision law was Q((m1 - T)/s1) = 1.35e-3 here: the chain counts the rise anywhere in the bit
    assert model.miss_rate(0.020, 0.002, 0.014, 0.002, 100) < 1e-3 / 10
    # false: T_fall 4 sigma over rest, Q(4) = 3.1671e-5 in each of 100 samples;
    # T_fall - h = 3 sigma: staying high 100 samples, Q(3)^100, is nothing
    assert model.false_rate(0.0, 0.002, 0.008, 0.002, 100) == pytest.approx(1 - (1 - 3.1671e-5) ** 100, rel=1e-4)
    # latched: T_fall - h 1 sigma under rest, one sample: 1 - (1 - Q(1)) (1 - Q(-1))
    assert model.false_rate(0.0, 0.002, 0.002, 0.004, 1) == pytest.approx(1 - 0.84134 * (1 - 0.84134), rel=1e-4)
    # no noise: certain either way
    assert model.miss_rate(0.02, 0.0, 0.01, 0.002, 10) == 0.0
    assert model.false_rate(0.0, 0.0, -0.001, 0.0, 10) == 1.0


def test_samples_per_bit():
    assert model.samples_per_bit(blocks(det_bv=25e6)) == pytest.approx(200.0)
    assert model.samples_per_bit(blocks(det_bv=1e3)) == 1.0


def test_sensitivity_picks_lowest_level_that_holds_above():
    lv = [-70, -69, -68, -67]
    assert model.sensitivity(lv, [1, 1e-2, 1e-4, 1e-5], [0] * 4) == -68
    # a level that passes under a failing one does not count
    assert model.sensitivity(lv, [1e-4, 1e-2, 1e-4, 1e-5], [0] * 4) == -68
    # the false-wake rate gates as well
    assert model.sensitivity(lv, [0] * 4, [1e-4, 1e-4, 1e-2, 1e-4]) == -67
    assert model.sensitivity(lv, [1] * 4, [0] * 4) is None
    with pytest.raises(model.ModelError):
        model.sensitivity(lv[::-1], [0] * 4, [0] * 4)
    with pytest.raises(model.ModelError):
        model.sensitivity(lv, [0] * 3, [0] * 4)


def test_sensitivity_noiseless_by_hand():
    # quadratic law: step = a^2/(4U); FLAG needs step = T_rise = 10 + 3 mV;
    # a = sqrt(4 U T) per side, A_IFO = 2a = 1000 x A_pin (trimmed gain 10),
    # A_pin = sqrt(2 * 50 * P) (matched): P = (A_IFO / 1000)^2 / 100
    f = np.linspace(0, 100e6, 1001)
    b = blocks(s_if_own=np.full_like(f, 1e-30))
    a = math.sqrt(4 * 1.0 * 0.013)
    p_dbm = 10 * math.log10((2 * a / 1000) ** 2 / 100 / 1e-3)
    assert model.model_sensitivity(b) == pytest.approx(p_dbm, abs=0.11)
    # twice the IF gain: 6 dB lower
    b2 = blocks(s_if_own=np.full_like(f, 1e-30), g_if=[20.0, 10.0])
    assert model.model_sensitivity(b2) == pytest.approx(p_dbm - 6.02, abs=0.11)


def test_noise_raises_false_wakes():
    # sigma at DET comparable with T_fall: no level is free of false wakes
    f = np.linspace(0, 100e6, 1001)
    b = blocks(det_u=0.037, s_if_own=np.full_like(f, 1e-9))
    assert model.model_sensitivity(b) is None


@pytest.mark.parametrize("bad", [
    {"g_lna": float("nan")}, {"det_u": -0.03}, {"a_sat": [0.4]}, {"voff": float("inf")},
    {"g_if": [10.0, float("nan")]}, {"s_rf": np.zeros(3)},
])
def test_garbled_parameters_fail(bad):
    with pytest.raises(model.ModelError):
        blocks(**bad).check()


# ---- the bench's measurement code -----------------------------------------


def test_fourier_amplitude_known_sine():
    t = np.linspace(0, 1e-6, 20001)
    v = 0.3 + 0.05 * np.sin(2 * math.pi * 20e6 * t + 0.4) + 0.2 * np.sin(2 * math.pi * 60e6 * t)
    assert mb.fourier_amp(t, v, 20e6, 0.2e-6, 0.4e-6) == pytest.approx(0.05, rel=1e-4)
    assert mb.fourier_amp(t, v, 60e6, 0.2e-6, 0.4e-6) == pytest.approx(0.2, rel=1e-4)
    with pytest.raises(mb.BenchError):
        mb.fourier_amp(t, v, 20e6, 2e-6, 3e-6)


def test_fit_detector_recovers_law():
    a = np.array([0.01, 0.02, 0.05, 0.1, 0.2, 0.4])
    steps = [model.det_step(x, 0.04, 0.8) for x in a]
    u, eta = mb.fit_detector(a, steps)
    assert u == pytest.approx(0.04, rel=1e-3) and eta == pytest.approx(0.8, rel=1e-3)
    # the same points in the other order
    u2, eta2 = mb.fit_detector(a[::-1], steps[::-1])
    assert (u2, eta2) == pytest.approx((u, eta), rel=1e-6)
    with pytest.raises(mb.BenchError):
        mb.fit_detector(a[:2], steps[:2])


def test_fit_limit_recovers_and_refuses_linear():
    x = np.array([1e-3, 1e-2, 0.05, 0.1, 0.3])
    y = 0.5 * np.tanh(5 * x / 0.5)
    assert mb.fit_limit(x, y, 5.0) == pytest.approx(0.5, rel=1e-3)
    assert mb.fit_limit(x[::-1], y[::-1], 5.0) == pytest.approx(0.5, rel=1e-3)
    with pytest.raises(mb.BenchError, match="fewer than three"):
        mb.fit_limit(x[:2], y[:2], 5.0)
    with pytest.raises(mb.BenchError, match="never compresses"):
        mb.fit_limit(x / 100, 5 * x / 100, 5.0)


def test_parse_tags():
    tags = mb.parse_tags("noise\n@@ lna code=8 ia=1.5e-03 g=9.8 pin=0.51\n@@ done front=1\n")
    assert mb.one(tags, "lna", code=8)["g"] == 9.8
    with pytest.raises(mb.BenchError):
        mb.one(tags, "lna", code=7)
    for bad in ("@@ lna code=8 g=nan", "@@ lna code=8 g=9.8x", "@@ lna code=8 g=", "@@ lna code=8 stray"):
        with pytest.raises(mb.BenchError):
            mb.parse_tags(bad)


def test_read_spectrum(tmp_path):
    good = tmp_path / "s.txt"
    good.write_text(" 1.0e6  2.0e-9\n 2.0e6  3.0e-9\n")
    f, y = mb.read_spectrum(good)
    assert list(f) == [1e6, 2e6] and list(y) == [2e-9, 3e-9]
    with pytest.raises(mb.BenchError, match="not written"):
        mb.read_spectrum(tmp_path / "missing.txt")
    bad = tmp_path / "b.txt"
    bad.write_text(" 1.0e6  2.0e-9\n 2.0e6\n")
    with pytest.raises(mb.BenchError, match="garbled"):
        mb.read_spectrum(bad)


def test_if_stages_of_the_top():
    st = mb.wurx_if_stages()
    assert len(st) >= 2
    assert st[0][0] == "if1" and st[-1][0] == "if2"
    assert st[0][1:3] == ("IFP", "IFN") and st[-1][3:] == ("IFOP", "IFON")
    # each stage's input is the stage before's output
    for a, b in zip(st, st[1:]):
        assert b[1:3] == a[3:]
    with pytest.raises(mb.BenchError):
        mb.wurx_if_stages(CASES / "merge_case.spice")


def test_if_stages_in_chain_order_and_broken_chain():
    st = mb.wurx_if_stages(CASES / "model_wurx_if_shuffled.spice")
    assert [s[0] for s in st] == ["if1", "ifm", "if2"]
    with pytest.raises(mb.BenchError, match="one chain"):
        mb.wurx_if_stages(CASES / "model_wurx_if_broken.spice")


def test_blocks_round_trip_and_missing_key():
    b = blocks()
    d = b.to_dict()
    b2 = model.Blocks.from_dict(d)
    assert model.small_signal_gain_db(b2) == model.small_signal_gain_db(b)
    del d["voff"]
    with pytest.raises(model.ModelError, match="voff"):
        model.Blocks.from_dict(d)


def test_plot_inputs(tmp_path):
    from wurx import plot_model
    d = tmp_path / "spec" / "conv" / "tt_pin_dbm_-50.0"
    d.mkdir(parents=True)
    (d / "run.log").write_text("gain_db = 49.085\n")
    assert plot_model.conv_points(tmp_path) == [(-50.0, 49.085)]
    (d / "run.log").write_text("no figure here\n")
    with pytest.raises(SystemExit):
        plot_model.conv_points(tmp_path)
    with pytest.raises(SystemExit):
        plot_model.load_blocks(tmp_path)
    m = tmp_path / "m"
    m.mkdir()
    (m / "model_blocks.json").write_text('{"corner": "tt"}')
    with pytest.raises(model.ModelError):
        plot_model.load_blocks(m)


def test_stage_gains_in_order_and_missing_stage():
    tags = mb.parse_tags("@@ stage n=2 g=4.8\n@@ stage n=1 g=5.6\n@@ stage n=3 g=3.7\n")
    assert mb.stage_gains(tags, 3) == [5.6, 4.8, 3.7]
    with pytest.raises(mb.BenchError):
        mb.stage_gains(tags[:2], 3)


def test_if_gain_deck_is_ac_alone():
    deck = mb.if_gain_deck("h.spice", "n.spice", 1.8)
    assert "ac lin 1 2e+07 2e+07" in deck and "tran" not in deck and "noise" not in deck
    assert deck.count("@@ stage n=") == len(mb.wurx_if_stages())


def test_modelbench_refuses_unknown_mode():
    assert mb.main(["gains"]) == 2


def _log_grid(lo=1e5, hi=1e10, n=1001):
    return np.logspace(math.log10(lo), math.log10(hi), n)


def test_noise_bandwidth_one_pole():
    # (pi/2) f_p for one pole; 15 MHz -> 23.56 MHz
    f = _log_grid()
    h = 1 / np.sqrt(1 + (f / 15e6) ** 2)
    assert model.noise_bandwidth(f, 3.7 * h) == pytest.approx(math.pi / 2 * 15e6, rel=0.01)


def test_noise_bandwidth_two_poles_by_hand():
    # (pi/2) f1 f2 / (f1 + f2): 15 and 10 MHz -> 9.42 MHz, under either pole alone
    f = _log_grid()
    h = 1 / np.sqrt((1 + (f / 15e6) ** 2) * (1 + (f / 10e6) ** 2))
    assert model.noise_bandwidth(f, h) == pytest.approx(math.pi / 2 * 6e6, rel=0.01)
    # the order of the poles does not matter; a pole twice as high doubles it
    h2 = 1 / np.sqrt((1 + (f / 30e6) ** 2) * (1 + (f / 20e6) ** 2))
    assert model.noise_bandwidth(f, h2) == pytest.approx(2 * model.noise_bandwidth(f, h), rel=0.01)


def test_noise_bandwidth_tail_counted():
    # the grid stops at 20 f_p: the 1/f^2 tail beyond it keeps the answer
    f = _log_grid(1e5, 3e8, 600)
    h = 1 / np.sqrt(1 + (f / 15e6) ** 2)
    assert model.noise_bandwidth(f, h) == pytest.approx(math.pi / 2 * 15e6, rel=0.01)


@pytest.mark.parametrize("case", ["flat", "short", "falling_f", "negative", "nan"])
def test_noise_bandwidth_refuses_garbled(case):
    f = _log_grid(n=50)
    h = 1 / np.sqrt(1 + (f / 15e6) ** 2)
    if case == "flat":
        h = np.ones_like(f)
    elif case == "short":
        f, h = f[:5], h[:5]
    elif case == "falling_f":
        f = f[::-1]
    elif case == "negative":
        h[10] = -h[10]
    elif case == "nan":
        h[3] = np.nan
    with pytest.raises(model.ModelError):
        model.noise_bandwidth(f, h)


def test_envdet_instance_of_the_top():
    assert mb.envdet_instance() == "xdet"
    with pytest.raises(mb.BenchError, match="envdet"):
        mb.envdet_instance(CASES / "merge_case.spice")


def test_if_deck_measures_det_response():
    deck = mb.if_deck("h.spice", "n.spice", 1.8)
    assert "idet 0 xifc.xdet.deta dc 0 ac 0" in deck
    # the IF source is silenced before DET's response is taken, the current turned on
    i = deck.index("wrdata det_tf.txt")
    assert deck.rindex("alter @vsp[acmag] = 0", 0, i) < deck.rindex("alter @idet[acmag] = 1", 0, i)
    assert deck.index("wrdata if_noise.txt") < deck.index("alter @vsp[acmag] = 0")
