"""A bond wire's loss as skin effect, and the R-L ladder that stands for it.

The package model (cells/package.spice) gives every bond its external
inductance and, in series, a small R-L ladder whose impedance follows the
wire's own (internal) impedance: resistance rising as sqrt(f) once the skin
depth is under the wire's radius, with the internal inductance that goes with
it. This module holds the physics and the fit, so the ladder's values and
the fit's error in docs/package.md can be made again:

    python3 -m wurx.bond cells/package.spice   # the fit, the committed ladder's error

The wire: gold, 25 um across, 1 mm long. The QFN lead (copper, about
0.5 mm long, 0.2 x 0.25 mm in section) adds its own skin-effect resistance
in series, a few per cent of the wire's. The wire's internal impedance is
the exact one of a round conductor (Bessel functions):

    Z = l rho k / (2 pi a) * J0(k a) / J1(k a),   k = (1 - j) / delta

which is R_dc + j w mu0 l / (8 pi) at low frequency and (1 + j) l rho /
(2 pi a delta) when delta << a. The lead's is R = rho l / (P delta), its
perimeter P carrying the current, never under its DC resistance.

The ladder (Kim and Neikirk's form, all sections alike):

    Z = R1 + (s L1 || (R2 + (s L2 || (R3 + ... || R_{n+1}))))

At DC the inductors short the higher rungs (Z = R1); as f rises the current
is pushed into the rungs behind the inductors and the resistance rises, as
the skin effect pushes it into the wire's surface. Fitted on the resistance
(relative error, log-spaced points from 1 to 40 GHz) with R1 held at the DC
resistance; the reactance it brings is the internal inductance, a few pH
against the bond's 1 nH.
"""

from __future__ import annotations

import math
import sys
from pathlib import Path

import numpy as np
from scipy import optimize, special

MU0 = 4e-7 * math.pi

# the bond: 25 um gold, about 1 mm (about 1 nH with the lead's share)
GOLD_RHO = 2.44e-8      # ohm m at 20 C
WIRE_D = 25e-6          # m
WIRE_L = 1e-3           # m
# the QFN lead: copper, about 0.5 mm long, 0.2 x 0.25 mm in section
COPPER_RHO = 1.72e-8    # ohm m
LEAD_L = 0.5e-3         # m
LEAD_W = 0.25e-3        # m
LEAD_T = 0.2e-3         # m

# the band the ladder is fitted on, and the ladder's size
F_LO = 1e9
F_HI = 40e9
SECTIONS = 3


class BondError(ValueError):
    """A frequency, a geometry or a ladder that cannot be evaluated."""


def _freqs(f) -> np.ndarray:
    f = np.atleast_1d(np.asarray(f, dtype=float))
    if f.size == 0 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise BondError("frequencies must be finite and above 0 Hz")
    return f


def skin_depth(f, rho: float) -> np.ndarray:
    """Skin depth in m of a conductor of resistivity rho (non-magnetic)."""
    f = _freqs(f)
    return np.sqrt(rho / (math.pi * f * MU0))


def wire_z(f, d: float = WIRE_D, length: float = WIRE_L, rho: float = GOLD_RHO) -> np.ndarray:
    """Internal impedance (ohm, complex) of a round wire, exact (Bessel)."""
    f = _freqs(f)
    if d <= 0 or length <= 0 or rho <= 0:
        raise BondError("wire geometry and resistivity must be positive")
    a = d / 2
    k = (1 - 1j) / skin_depth(f, rho)
    ka = k * a
    return length * rho * k / (2 * math.pi * a) * special.jv(0, ka) / special.jv(1, ka)


def lead_r(f, length: float = LEAD_L, w: float = LEAD_W, t: float = LEAD_T,
           rho: float = COPPER_RHO) -> np.ndarray:
    """Resistance (ohm) of the lead: rho l / (P delta), at least its DC value."""
    f = _freqs(f)
    if min(length, w, t, rho) <= 0:
        raise BondError("lead geometry and resistivity must be positive")
    dc = rho * length / (w * t)
    ac = rho * length / (2 * (w + t) * skin_depth(f, rho))
    return np.maximum(dc, ac)


def bond_r(f) -> np.ndarray:
    """The bond's resistance (ohm): the gold wire's plus the lead's."""
    return wire_z(f).real + lead_r(f)


def bond_r_dc() -> float:
    """DC resistance of wire and lead (ohm)."""
    wire = GOLD_RHO * WIRE_L / (math.pi * (WIRE_D / 2) ** 2)
    lead = COPPER_RHO * LEAD_L / (LEAD_W * LEAD_T)
    return wire + lead


def ladder_z(f, r, l) -> np.ndarray:
    """Impedance of the ladder R1 + (sL1 || (R2 + (sL2 || ... R_{n+1}))).

    r: n+1 resistances (ohm), l: n inductances (H)."""
    f = _freqs(f)
    r = list(r)
    l = list(l)
    if len(r) != len(l) + 1 or not l:
        raise BondError("a ladder of n sections has n inductors and n+1 resistors")
    if min(r) <= 0 or min(l) <= 0:
        raise BondError("ladder parts must be positive")
    s = 2j * math.pi * f
    z = np.full(f.shape, r[-1], dtype=complex)
    for rk, lk in zip(reversed(r[:-1]), reversed(l)):
        zl = s * lk
        z = rk + zl * z / (zl + z)
    return z


def fit(sections: int = SECTIONS, f_lo: float = F_LO, f_hi: float = F_HI, points: int = 60):
    """Fit the ladder's resistance to bond_r from f_lo to f_hi (relative error).

    R1 is held at the DC resistance. Returns (r, l, worst relative error)."""
    if sections < 1 or not 0 < f_lo < f_hi:
        raise BondError("a ladder needs at least one section and a rising band")
    f = np.logspace(math.log10(f_lo), math.log10(f_hi), points)
    target = bond_r(f)
    r1 = bond_r_dc()

    def unpack(x):
        r = [r1] + list(np.exp(x[:sections]))
        l = list(np.exp(x[sections:]))
        return r, l

    def resid(x):
        r, l = unpack(x)
        return ladder_z(f, r, l).real / target - 1

    # start: rungs rising geometrically, corners spread over the band
    corners = np.logspace(math.log10(f_lo), math.log10(f_hi), sections)
    r0 = np.geomspace(0.1, 2.0, sections)
    l0 = r0 / (2 * math.pi * corners)
    sol = optimize.least_squares(resid, np.log(np.concatenate([r0, l0])), method="lm",
                                 xtol=1e-12, ftol=1e-12, max_nfev=20000)
    r, l = unpack(sol.x)
    worst = float(np.max(np.abs(resid(sol.x))))
    return r, l, worst


_SUFFIX = [("meg", 1e6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6),
           ("m", 1e-3), ("k", 1e3), ("g", 1e9)]


def spice_value(tok: str) -> float:
    """A SPICE number with its scale suffix (1k, 37.5p, 2meg)."""
    t = tok.strip().lower()
    for suf, scale in _SUFFIX:
        if t.endswith(suf):
            try:
                return float(t[: -len(suf)]) * scale
            except ValueError:
                break
    try:
        return float(t)
    except ValueError:
        raise BondError(f"not a SPICE value: {tok!r}") from None


def read_ladder(text: str):
    """(r, l) of the subckt bondloss in a netlist (cells/package.spice):
    resistors r1.. and inductors l1.., in order of their numbers, each a
    number or {number*s} (s, the wire's length in mm, taken as 1)."""
    lines = text.splitlines()
    try:
        start = next(i for i, s in enumerate(lines) if s.lower().split()[:2] == [".subckt", "bondloss"])
    except StopIteration:
        raise BondError("no .subckt bondloss") from None
    parts = {}
    for s in lines[start + 1:]:
        t = s.split("$")[0].split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower().startswith(".ends"):
            break
        name = t[0].lower()
        if name[0] not in "rl" or not name[1:].isdigit() or len(t) != 4:
            raise BondError(f"unexpected line in bondloss: {s!r}")
        v = t[3]
        if v.startswith("{") and v.endswith("}"):   # {VALUE*s}: the length scale s, here 1
            v = v[1:-1]
            if v.lower().endswith("*s"):
                v = v[:-2]
        parts[name] = spice_value(v)
    else:
        raise BondError("bondloss has no .ends")
    n = sum(1 for k in parts if k[0] == "l")
    try:
        r = [parts[f"r{k}"] for k in range(1, n + 2)]
        l = [parts[f"l{k}"] for k in range(1, n + 1)]
    except KeyError as e:
        raise BondError(f"bondloss lacks {e.args[0]}") from None
    if len(parts) != 2 * n + 1:
        raise BondError("bondloss is not a ladder of n inductors and n+1 resistors")
    return r, l


def errors(r, l, freqs) -> np.ndarray:
    """Relative error of a ladder's resistance against bond_r at freqs."""
    f = _freqs(freqs)
    return ladder_z(f, r, l).real / bond_r(f) - 1


def time_constants(r, l) -> list:
    """Each rung's L_k / R_{k+1} (s), the ladder's time scales in a transient."""
    return [lk / rk for lk, rk in zip(l, r[1:])]


def report(sections: int = SECTIONS, committed=None) -> str:
    """The fitted ladder and, if given, the committed one (r, l), with the
    error of each at a few frequencies, as text."""
    r, l, worst = fit(sections)
    lines = [f"bond: {WIRE_D * 1e6:.0f} um gold, {WIRE_L * 1e3:.1f} mm, with a "
             f"{LEAD_L * 1e3:.1f} mm copper lead; R_dc = {bond_r_dc():.4f} ohm"]
    ladders = [("fitted", r, l)]
    if committed is not None:
        ladders.append(("committed (cells/package.spice)", *committed))
    band = np.logspace(math.log10(F_LO), math.log10(F_HI), 200)
    for name, rr, ll in ladders:
        lines.append(f"{name}: {len(ll)} sections")
        lines.append("  " + "  ".join(f"R{k} = {v:.4g}" for k, v in enumerate(rr, 1)) + " ohm")
        lines.append("  " + "  ".join(f"L{k} = {v * 1e12:.4g}" for k, v in enumerate(ll, 1)) + " pH")
        tc = time_constants(rr, ll)
        lines.append("  time constants L_k/R_(k+1): " + ", ".join(f"{t * 1e12:.3g} ps" for t in tc))
        e = errors(rr, ll, band)
        lines.append(f"  worst error of R from {F_LO / 1e9:g} to {F_HI / 1e9:g} GHz: "
                     f"{np.max(np.abs(e)) * 100:.2f} %")
        lines.append("  f (GHz)  R bond   R ladder  error    L_int wire  L_int ladder  Q of 1 nH")
        for fg in (0.1, 1, 2.45, 8.44, 13, 20, 30, 40):
            f = fg * 1e9
            rb = float(bond_r(f)[0])
            z = ladder_z(f, rr, ll)[0]
            w = 2 * math.pi * f
            lw = float(wire_z(f)[0].imag) / w
            q = w * 1e-9 / z.real
            lines.append(f"  {fg:7.2f}  {rb:6.4f}  {z.real:8.4f}  {(z.real / rb - 1) * 100:+5.1f} %"
                         f"  {lw * 1e12:8.2f} pH  {z.imag / w * 1e12:8.2f} pH  {q:7.0f}")
    return "\n".join(lines)


def main(argv=None) -> int:
    """python3 -m wurx.bond [PACKAGE.spice]: the fit, and the committed ladder's error."""
    argv = sys.argv[1:] if argv is None else argv
    try:
        committed = None
        if argv:
            path = Path(argv[0])
            if not path.is_file():
                raise BondError(f"{path}: no such netlist")
            committed = read_ladder(path.read_text())
        print(report(SECTIONS, committed))
    except BondError as e:
        print(f"bond: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
