"""The receiver's model: gain, noise, slicer threshold and trim error.

Each stage is a short function with its equation. The parameters of one
corner (class Blocks) come from block simulations at that corner, made by the
model bench (wurx/modelbench.py); nothing here runs a simulator. Amplitudes
are peak volts; the IF is differential, and the detector sees each side,
a = A_diff / 2.

Chain:  pin --LNA--> RF node --mixer (4/pi hold)--> IF --ifamp x N (tanh
limit)--> IFO --squaring detector--> DET --slicer (Voff, h, offset)--> FLAG

Noise is an estimate from .noise: the mixer is clocked and ngspice has no
periodic noise analysis, so the LNA's output noise (LO static, one switch
on) is carried to the IF by the mixer's measured conversion gain on both
sidebands, and the IF stages' own noise comes from their .noise with a
resistive source in place of the held switch. Noise folded from the LO's
harmonics (the LNA's tank is far down there) is left out.

Rates at 250 kb/s, per bit, with DET taken as Gaussian (mean and sigma of
the low-passed square of signal plus noise) in N = 2 B_v T_bit independent
samples a bit, and FLAG the comparator's state with its hysteresis h: low,
it rises at a sample over the threshold T; high, it falls at a sample under
T - h (a two-state chain, p_up = Q((T - m)/s), p_down = Q((m - T + h)/s)):
  miss  (an on bit, FLAG low at its start): FLAG low at the bit's end,
        pi + (1 - pi) lambda^N, pi = p_down / (p_up + p_down),
        lambda = 1 - p_up - p_down; T = T_rise = Voff + k sigma_os;
  false wake (an off bit): FLAG high anywhere in it: it rises at one of the
        N samples, 1 - (1 - p_up)^N, or, high from the bit before, never
        falls, p_stay^N with p_stay = 1 - p_down; T = T_fall = Voff -
        k sigma_os; so a part with its offset k sigma against it in each case.
(The first model took one decision at the bit's end for a miss and counted
the latched case as one sample; bench noise counted neither on the
transistors, docs/model.md.)
Sensitivity: the lowest level from which both rates stay at most 1e-3.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.special import erfc, i0e

R_SRC = 50.0  # ohm, the antenna's source resistance
BIT_RATE = 250e3  # b/s, on-off keyed
RATE_LIMIT = 1e-3  # miss and false-wake rates the sensitivity is read at
K_SIGMA = 3.0  # the slicer offset a part may carry, in sigmas


class ModelError(RuntimeError):
    """A model that cannot be evaluated from its parameters."""


@dataclass
class Blocks:
    """One corner's parameters, each from a block simulation (model bench).

    g_lna      |v(RF node) / v(pin)| at the tone, LNA with its coils, loaded
               by the mixer (LO static) and the IF chain, code 8 (AC)
    pin_ratio  |v(pin) / EMF| at the tone, the match (AC)
    trim_eps   trimmed bias residual (I - target) / target, the tester's
               procedure on the operating points of codes 0..15 at 27 C
    lna_alpha  d ln g_lna / d ln I_lna about code 8 (AC at codes 7 and 9)
    i_code8    the LNA current at code 8 over the trim target (27 C)
    g_mix      IF differential at 20 MHz over the RF node at the tone
               (transient with the LO running, the IF chain as load)
    g_if       each IF stage's small-signal gain at 20 MHz (AC, loaded)
    a_sat      each IF stage's limited differential output amplitude (tran)
    det_u, det_eta   detector law, step = eta U ln I0(a/U) (tran fit)
    det_bv     DET's noise bandwidth (Hz): int |Z(f)/Z(0)|^2 df of the transfer
               from a current at the followers' node to DET, the comparator's
               input (AC; the envelope pole and the 40 MHz notch after it)
    voff       THR - DET at rest (op); hyst: THR's fall with FLAG high (tran)
    sigma_os   the slicer's offset sigma (comparator, detector to replica)
    noise_f    IF frequency grid (Hz) of the two noise spectra below
    s_rf       LNA output noise at LO - f and LO + f summed (V^2/Hz, .noise)
    g_ifc      the IF chain's gain on noise_f, from the filter output to IFO
    s_if_own   the IF chain's own noise at IFO (V^2/Hz, .noise, diff.)
    """

    g_lna: float
    pin_ratio: float
    trim_eps: float
    lna_alpha: float
    i_code8: float
    g_mix: float
    g_if: list
    a_sat: list
    det_u: float
    det_eta: float
    det_bv: float
    voff: float
    hyst: float
    sigma_os: float
    noise_f: np.ndarray = field(repr=False)
    s_rf: np.ndarray = field(repr=False)
    g_ifc: np.ndarray = field(repr=False)
    s_if_own: np.ndarray = field(repr=False)
    f_if: float = 20e6

    def to_dict(self) -> dict:
        """The parameters as plain numbers and lists (JSON)."""
        return {k: (v.tolist() if isinstance(v, np.ndarray) else v) for k, v in self.__dict__.items()}

    @classmethod
    def from_dict(cls, d: dict) -> "Blocks":
        """Blocks from to_dict's output; a missing key fails, extra keys are
        ignored; arrays become numpy arrays; the result is checked."""
        names = [f for f in cls.__dataclass_fields__]
        missing = [f for f in names if f not in d and f != "f_if"]
        if missing:
            raise ModelError(f"parameters missing: {missing}")
        kw = {f: d[f] for f in names if f in d}
        for f in ("noise_f", "s_rf", "g_ifc", "s_if_own"):
            kw[f] = np.asarray(kw[f], dtype=float)
        b = cls(**kw)
        b.check()
        return b

    def check(self) -> None:
        """Every parameter present, finite and of the right sign."""
        pos = ("g_lna", "pin_ratio", "i_code8", "g_mix", "det_u", "det_eta", "det_bv", "sigma_os")
        for name in pos:
            v = getattr(self, name)
            if not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
                raise ModelError(f"parameter {name} = {v!r} is not a positive number")
        for name in ("trim_eps", "lna_alpha", "voff", "hyst"):
            v = getattr(self, name)
            if not isinstance(v, (int, float)) or not math.isfinite(v):
                raise ModelError(f"parameter {name} = {v!r} is not a finite number")
        if not self.g_if or len(self.g_if) != len(self.a_sat):
            raise ModelError(f"IF stages: {len(self.g_if)} gains against {len(self.a_sat)} limits")
        for g, s in zip(self.g_if, self.a_sat):
            if not (math.isfinite(g) and math.isfinite(s) and g > 0 and s > 0):
                raise ModelError(f"IF stage gain {g!r} or limit {s!r} not a positive number")
        n = len(self.noise_f)
        if n < 2 or any(len(a) != n for a in (self.s_rf, self.g_ifc, self.s_if_own)):
            raise ModelError("noise spectra missing or of unequal length")
        for a in (self.noise_f, self.s_rf, self.g_ifc, self.s_if_own):
            if not np.all(np.isfinite(a)) or np.any(np.asarray(a) < 0):
                raise ModelError("noise spectra hold a negative or non-finite value")
        if not np.all(np.diff(self.noise_f) > 0):
            raise ModelError("noise frequencies do not rise")


# ---- the stages --------------------------------------------------------


def pin_amplitude(p_dbm: float, pin_ratio: float = 0.5) -> float:
    """Tone amplitude on the pin: EMF = 2 sqrt(2 R P) from the R = 50 ohm
    source, A_pin = EMF |v_pin / EMF| (1/2 when matched)."""
    p = 1e-3 * 10 ** (p_dbm / 10)
    return 2 * math.sqrt(2 * R_SRC * p) * pin_ratio


def lna_gain(b: Blocks, trimmed: bool = False) -> float:
    """LNA voltage gain, pin to RF node: g_lna at code 8. Trimmed (the part
    as the tester leaves it, its residual against it): the bias moves from
    I_8 to (1 - |eps|) I_target, and the gain with it as I^alpha:
    g = g_lna ((1 - |eps|) / (I_8 / I_target))^alpha."""
    if not trimmed:
        return b.g_lna
    return b.g_lna * ((1 - abs(b.trim_eps)) / b.i_code8) ** b.lna_alpha


def mixer(a_rf: float, g_mix: float) -> float:
    """Single-balanced switch mixer with held RC: each side holds the average
    of its half LO cycle, +-(2/pi) A cos(w_IF t), so the differential IF is
    (4/pi) A less the switch and filter loss: A_IF = g_mix A_RF (g_mix
    measured, about 4/pi)."""
    return g_mix * a_rf


def ifamp(x: float, g: float, a_sat: float) -> float:
    """AC-coupled differential pair: small-signal gain g = gm (RL || ro)
    (with its coupling loss), limited at a_sat = the tail current steered
    through RL: A_out = a_sat tanh(g A_in / a_sat)."""
    return a_sat * math.tanh(g * x / a_sat)


def if_chain(x: float, b: Blocks) -> float:
    """The IF stages in turn."""
    for g, s in zip(b.g_if, b.a_sat):
        x = ifamp(x, g, s)
    return x


def ln_i0(x: float) -> float:
    """ln I0(x), exact for large x too (I0 = i0e e^x)."""
    return math.log(i0e(x)) + abs(x)


def det_step(a: float, u: float, eta: float) -> float:
    """Squaring detector: followers in weak inversion into one node, so DET
    = U ln((e^(v/U) + e^(-v/U))/2) on a swing v = +-a cos wt per side,
    averaged by CD: step = eta U ln I0(a/U), about eta a^2 / (4 U) for
    a << U and eta (a - U ln sqrt(2 pi a/U)) for a >> U. eta (below 1)
    takes the followers' leaving weak inversion at the current peaks."""
    return eta * u * ln_i0(a / u)


def det_slope(a: float, u: float, eta: float) -> float:
    """d step / d a = eta I1(a/U) / I0(a/U), by a central difference."""
    d = max(1e-6, 1e-4 * a)
    return (det_step(a + d, u, eta) - det_step(max(a - d, 0.0), u, eta)) / (a + d - max(a - d, 0.0))


def thresholds(b: Blocks, k: float = K_SIGMA) -> tuple:
    """Slicer: FLAG rises when DET - rest passes Voff and falls when it is
    back under Voff - h. A part with its offset k sigma against it:
    T_rise = Voff + k sigma_os (the miss case), T_fall = Voff - k sigma_os
    (the false-wake case). Returns (T_rise, T_fall, h)."""
    return b.voff + k * b.sigma_os, b.voff - k * b.sigma_os, b.hyst


# ---- noise ---------------------------------------------------------------


def ifo_noise(b: Blocks) -> np.ndarray:
    """Noise at IFO, differential (V^2/Hz) on noise_f: the LNA's output noise
    on both sidebands through the mixer and the IF chain, plus the chain's own:
    S(f) = g_mix^2 [S_lna(LO - f) + S_lna(LO + f)] |G_if(f)|^2 + S_own(f)."""
    return b.g_mix**2 * b.s_rf * b.g_ifc**2 + b.s_if_own


def noise_per_side(b: Blocks) -> tuple:
    """Per side of IFO (a quarter of the differential): the variance
    sigma^2 = int S1 df, the one-sided density S1(f_IF) at the tone, and
    int S1^2 df, each on the trapezoid rule over noise_f."""
    s1 = ifo_noise(b) / 4
    f = np.asarray(b.noise_f)
    var = float(np.trapezoid(s1, f))
    s1_if = float(np.interp(b.f_if, f, s1))
    s1_sq = float(np.trapezoid(s1**2, f))
    return var, s1_if, s1_sq


def det_stats(a: float, var: float, s1_if: float, s1_sq: float, b: Blocks) -> tuple:
    """Mean and sigma of DET - rest for a tone of amplitude a (per side, 0 for
    an off bit) in Gaussian noise of variance var. The detector takes the
    mean power P = a^2/2 + sigma^2 as a tone of a_eq = sqrt(2P):
    m = step(a_eq). The low-passed power fluctuates by
    var(P) = (2 a^2 S1(f_IF) + 2 int S1^2 df) B_v (signal x noise and
    noise x noise), and DET by (d step / dP) sqrt(var P), d step/dP =
    step'(a_eq) / a_eq."""
    p = a * a / 2 + var
    a_eq = math.sqrt(2 * p)
    m = det_step(a_eq, b.det_u, b.det_eta)
    var_p = (2 * a * a * s1_if + 2 * s1_sq) * b.det_bv
    if a_eq > 0:
        slope = det_slope(a_eq, b.det_u, b.det_eta) / a_eq
    else:
        slope = b.det_eta / (2 * b.det_u)  # step ~ eta P / (2U) at the origin
    return m, slope * math.sqrt(var_p)


def q(x: float) -> float:
    """Gaussian tail, Q(x) = erfc(x / sqrt 2) / 2."""
    return 0.5 * float(erfc(x / math.sqrt(2)))


def _tail(margin: float, sd: float) -> float:
    if sd <= 0:
        return 0.0 if margin > 0 else 1.0
    return q(margin / sd)


def _pow(p: float, n: float) -> float:
    """p^n for 0 <= p <= 1 (1 for n = 0)."""
    if p <= 0:
        return 0.0 if n > 0 else 1.0
    return math.exp(n * math.log(p))


def flag_low_after(p_up: float, p_down: float, n: float) -> float:
    """FLAG low after n samples from low, as a two-state chain: it rises
    with p_up a sample while low and falls with p_down while high:
    pi + (1 - pi) lambda^n, pi = p_down / (p_up + p_down), lambda = 1 -
    p_up - p_down (lambda^n for a lambda under 0 alternates and decays)."""
    s = p_up + p_down
    if s <= 0:
        return 1.0
    pi = p_down / s
    lam = 1.0 - s
    mag = _pow(abs(lam), n)
    sign = -1.0 if lam < 0 and int(round(n)) % 2 else 1.0
    return min(1.0, max(0.0, pi + (1 - pi) * sign * mag))


def miss_rate(m1: float, s1: float, t_rise: float, hyst: float, n: float) -> float:
    """An on bit missed: FLAG, low at the bit's start, low at its end after
    n samples of DET (mean m1, sigma s1): p_up = Q((T_rise - m1)/s1),
    p_down = Q((m1 - T_rise + h)/s1)."""
    return flag_low_after(_tail(t_rise - m1, s1), _tail(m1 - t_rise + hyst, s1), n)


def false_rate(m0: float, s0: float, t_fall: float, hyst: float, n: float) -> float:
    """An off bit with FLAG high at some time: DET over T_fall in any of n
    samples, 1 - (1 - p_up)^n, or FLAG high from the bit before and DET
    over T_fall - h in every sample, p_stay^n (p_up = Q((T_fall - m0)/s0),
    p_stay = Q((T_fall - h - m0)/s0))."""
    p_low = _pow(1.0 - _tail(t_fall - m0, s0), n)
    p_stay = _pow(_tail(t_fall - hyst - m0, s0), n)
    return min(1.0, 1.0 - p_low * (1.0 - p_stay))


def noise_bandwidth(f, mag) -> float:
    """Noise bandwidth (Hz) of a low-pass response sampled at rising
    frequencies f from near DC: int_0^inf |H(f)/H(0)|^2 df, on the
    trapezoid rule from 0 (H(0) taken as the first point's) to the last
    point, plus a tail falling as 1/f^2 beyond it (|H_last|^2 f_last).
    A response that has not fallen 20 dB under its first point by the last,
    fewer than 8 points, or a negative or non-finite value fails."""
    f = np.asarray(f, dtype=float)
    m = np.asarray(mag, dtype=float)
    if f.ndim != 1 or f.shape != m.shape or len(f) < 8:
        raise ModelError("noise bandwidth: fewer than 8 points or unequal lengths")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(m))) or np.any(f < 0) or np.any(m <= 0):
        raise ModelError("noise bandwidth: a negative or non-finite value")
    if not np.all(np.diff(f) > 0):
        raise ModelError("noise bandwidth: frequencies do not rise")
    h2 = (m / m[0]) ** 2
    if h2[-1] > 1e-2:
        raise ModelError("noise bandwidth: the response has not fallen 20 dB by the last point")
    ff = np.concatenate(([0.0], f))
    hh = np.concatenate(([1.0], h2))
    return float(np.trapezoid(hh, ff) + h2[-1] * f[-1])


def samples_per_bit(b: Blocks) -> float:
    """Independent DET samples in a bit: N = 2 B_v / bit rate (at least 1)."""
    return max(1.0, 2 * b.det_bv / BIT_RATE)


# ---- the receiver ------------------------------------------------------


def if_amplitude(p_dbm: float, b: Blocks, trimmed: bool = False) -> float:
    """Differential IF amplitude at the filter output (the first IF stage's
    input) for a tone of p_dbm at the pin."""
    return mixer(lna_gain(b, trimmed) * pin_amplitude(p_dbm, b.pin_ratio), b.g_mix)


def ifo_amplitude(p_dbm: float, b: Blocks, trimmed: bool = False) -> float:
    """Differential IF amplitude at IFO for a tone of p_dbm at the pin."""
    return if_chain(if_amplitude(p_dbm, b, trimmed), b)


def small_signal_gain_db(b: Blocks) -> float:
    """Conversion gain pin to IFO at 20 MHz, small signal, code 8 (as the
    bench conv measures it): 20 log(g_lna g_mix prod g_if)."""
    return 20 * math.log10(b.g_lna * b.g_mix * math.prod(b.g_if))


def conversion_gain_db(p_dbm: float, b: Blocks) -> float:
    """Conversion gain at a level (the limiting included), code 8."""
    return 20 * math.log10(ifo_amplitude(p_dbm, b) / pin_amplitude(p_dbm, b.pin_ratio))


def rates_at(p_dbm: float, b: Blocks, t_rise: float, t_fall: float, n: float,
             n_off: float | None = None) -> tuple:
    """(miss rate, false-wake rate) at p_dbm, the part trimmed, for given
    rise and fall thresholds (DET over rest), n independent DET samples in
    an on bit and n_off (n unless given) in the span of an off bit that is
    watched."""
    var, s1_if, s1_sq = noise_per_side(b)
    a = ifo_amplitude(p_dbm, b, trimmed=True) / 2
    m1, s1 = det_stats(a, var, s1_if, s1_sq, b)
    m0, s0 = det_stats(0.0, var, s1_if, s1_sq, b)
    n_off = n if n_off is None else n_off
    return miss_rate(m1, s1, t_rise, b.hyst, n), false_rate(m0, s0, t_fall, b.hyst, n_off)


def rates(p_dbm: float, b: Blocks) -> tuple:
    """(miss rate, false-wake rate) per bit at p_dbm, the part trimmed and
    with its offset against it."""
    t_rise, t_fall, _ = thresholds(b)
    return rates_at(p_dbm, b, t_rise, t_fall, samples_per_bit(b))


def sensitivity(levels, miss, false, limit: float = RATE_LIMIT):
    """The lowest level from which every higher level has both rates at most
    the limit; None if the highest level fails. Levels must rise."""
    lv = list(levels)
    if not lv or len(lv) != len(miss) or len(lv) != len(false):
        raise ModelError("levels and rates of unequal length")
    if any(y <= x for x, y in zip(lv, lv[1:])):
        raise ModelError("levels do not rise")
    best = None
    for lev, pm, pf in reversed(list(zip(lv, miss, false))):
        if pm <= limit and pf <= limit:
            best = lev
        else:
            break
    return best


def sweep(b: Blocks, lo: float = -95.0, hi: float = -20.0, step: float = 0.1) -> tuple:
    """Levels (dBm) and their miss and false-wake rates."""
    n = int(round((hi - lo) / step)) + 1
    levels = [lo + i * step for i in range(n)]
    pm, pf = zip(*(rates(p, b) for p in levels))
    return levels, list(pm), list(pf)


def model_sensitivity(b: Blocks) -> float | None:
    """Sensitivity (dBm) for miss and false-wake rates of 1e-3 at 250 kb/s."""
    b.check()
    return sensitivity(*sweep(b))
