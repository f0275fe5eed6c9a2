"""The noise bench: the model's miss and false-wake rates counted on the
transistors of the IF back end (review E5; product measurement code).

ngspice's devices are silent in a transient, so the noise the model carries
is put in as a seeded record, read by a piecewise-linear file source: numpy's
Gaussian generator with a fixed seed, shaped by FFT to the model's density
at the filter output (the front end's .noise carried by the mixer's gain,
and the back end's own .noise referred to its input), inside the band where
the chain's gain is within 20 dB of its peak, and scaled so that IFO gets
the model's whole noise power through the chain. Run by
signoff as a command bench (bench `noise` of signoff/notes/wurx-notes.toml,
`make noiserates`, outside CI), once for each corner, in $SIGNOFF_DIR:

  1. the model's block runs at the corner (modelbench: front, mixer, if),
     which give the model's parameters and so its rates;
  2. the slicer's threshold raised by the model's 3-sigma offset (a DC
     source in series with THR at the comparator, as bench rx_offset puts
     it there): the model's miss case; and two tone levels at which the
     model's miss rate can be counted (about 0.3 and 0.03). False wakes are
     counted in the same records' off bits: with the hysteresis, a
     threshold low enough to make them countable (a few sigma of DET's
     noise over rest) is one that FLAG never falls back from, so they are
     counted where the model puts them near zero (docs/model.md);
  3. a calibration run (AC at 20 MHz): the gain from the bench's drive to
     the filter output, so the tone and the record are sized where the
     model takes them;
  4. for each level a record of BITS bits at 250 kb/s, on and off in turn,
     the IF tone at 20 MHz keyed by them plus the noise, into the back end
     (benches/back_core.inc: real iref, iffilt from 300 ohm a side, the
     three IF stages, envdet, cmp; no LO, ns steps); split into segments
     of SEG_BITS bits, each its own ngspice run with its own seed, after
     its own enable and settling, NOISE_JOBS runs at a time;
  5. counted from FLAG: an on bit is missed when FLAG is low at its end
     (the model's one decision a bit); an off bit is a false wake when FLAG
     is high anywhere from WATCH_FROM into it to its end (the off edge of
     the bit before is left out), against the model's rates for the same
     thresholds and the same watched span.

Prints (name = number) for each record k: level_dbm_k, model_miss_k,
miss_k (counted), on_bits_k, model_false_k, false_k, off_bits_k; and
shift_mv, sigma_in_uv (the record's rms at the drive), cal_gain.
NOISE_BITS and NOISE_SEG_BITS (counts, 2000 and 250 unless set) size a
record and a segment for a short try of the bench; NOISE_JOBS runs at once.
A failed run, a missing or garbled record or a count over no bit exits
non-zero.
"""

from __future__ import annotations

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from wurx import model
from wurx import modelbench as mb
from wurx.trimbench import SpiceError, run_ngspice

BIT = 1 / model.BIT_RATE  # 4 us
DT = 1e-9  # the record's sample step (the band it is shaped in ends far below 1/(2 DT))
TSTEP = 2e-9  # the transient's largest step: 25 points an IF cycle
T_START = 3.2e-6  # the first bit: EN at 0.1 us, READY by 2.7 us at every corner
WATCH_FROM = 0.5e-6  # an off bit is watched from here to its end
DECIDE = 5e-9  # a bit's decision: FLAG this long before its end (FLAG answers a key edge 10 ns or more later)
BITS = int(os.environ.get("NOISE_BITS", "2000"))  # a record: 1000 on and 1000 off bits
SEG_BITS = int(os.environ.get("NOISE_SEG_BITS", "250"))  # a segment (one ngspice run): 1 ms
MISS_AIMS = (0.3, 0.03)  # the model's miss rates the two levels are picked at
SEED0 = 11  # segment k of record r runs with seed SEED0 + 100 r + k


class NoiseBenchError(RuntimeError):
    """A record that cannot be read or counted."""


# ---- sizing (tested in tests/test_noisebench.py) ------------------------


def record_density(b: model.Blocks, h_cal: float, floor_db: float = -20.0) -> tuple:
    """(f, S) the record's one-sided density at the drive (differential,
    V^2/Hz) on the model's noise grid: the model's input-referred density
    at the filter output, S_in = g_mix^2 S_rf + S_own / |G_if|^2, where the
    chain's gain |G_if| is within floor_db of its peak (zero elsewhere),
    scaled so that int S_in |G_if|^2 df is the model's whole IFO noise
    int S_IFO df, and carried back to the drive by the drive's gain h_cal."""
    f, g = np.asarray(b.noise_f, float), np.asarray(b.g_ifc, float)
    if not h_cal > 0:
        raise NoiseBenchError(f"drive gain {h_cal!r}")
    band = g >= g.max() * 10 ** (floor_db / 20)
    s_in = np.zeros_like(f)
    s_in[band] = b.g_mix**2 * np.asarray(b.s_rf)[band] + np.asarray(b.s_if_own)[band] / g[band] ** 2
    got = float(np.trapezoid(s_in * g**2, f))
    want = float(np.trapezoid(model.ifo_noise(b), f))
    if not (got > 0 and want > 0):
        raise NoiseBenchError("no noise in the chain's band")
    return f, s_in * (want / got) / h_cal**2


def shaped_record(f, s, n: int, dt: float, seed: int) -> np.ndarray:
    """n samples, step dt, of Gaussian noise with one-sided density s(f)
    (linear in between the grid's points, zero outside it): white noise of
    unit variance from numpy's generator with this seed, whose density is
    2 dt, shaped in the frequency domain by sqrt(s / (2 dt))."""
    w = np.random.default_rng(seed).standard_normal(n)
    fk = np.fft.rfftfreq(n, dt)
    shape = np.interp(fk, f, s, left=0.0, right=0.0)
    return np.fft.irfft(np.fft.rfft(w) * np.sqrt(shape / (2 * dt)), n=n)


def write_record(path: Path, v: np.ndarray, dt: float) -> None:
    """The record as the file source reads it: time and value a line."""
    np.savetxt(path, np.column_stack([np.arange(len(v)) * dt, v]), fmt="%.9e %.6e")


def watched_samples(b: model.Blocks) -> float:
    """Independent DET samples in the watched span of an off bit: the
    model's N = 2 B_v T_bit, times the span's share of the bit."""
    return max(1.0, model.samples_per_bit(b) * (BIT - WATCH_FROM) / BIT)


def miss_shift(b: model.Blocks) -> float:
    """The threshold shift of the model's miss case: +k sigma_os (V)."""
    return model.K_SIGMA * b.sigma_os


def pick_levels(b: model.Blocks, shift: float, aims=MISS_AIMS, lo=-100.0, hi=-20.0,
                step=0.02) -> list:
    """For each aim (falling), the lowest level on a 0.02 dB grid at which
    the model's miss rate, at the shifted threshold, is at most the aim (the
    rate falls by a decade within a few tenths of a dB)."""
    t = b.voff + shift
    n = model.samples_per_bit(b)
    grid = [lo + i * step for i in range(int(round((hi - lo) / step)) + 1)]
    miss = [model.rates_at(p, b, t, t, n)[0] for p in grid]
    out = []
    for aim in aims:
        hit = [p for p, m in zip(grid, miss) if m <= aim]
        if not hit:
            raise NoiseBenchError(f"no level up to {hi} dBm has a miss rate of {aim}")
        out.append(round(hit[0], 2))
    return out


# ---- counting (tested) ---------------------------------------------------


def read_flag(path: Path) -> tuple:
    """(t, v) of FLAG from an ngspice wrdata file of one vector. Missing,
    garbled, non-finite or non-rising time fails."""
    if not path.exists():
        raise NoiseBenchError(f"{path.name}: not written")
    try:
        a = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        raise NoiseBenchError(f"{path.name}: garbled ({e})") from e
    if a.shape[1] != 2 or a.shape[0] < 10 or not np.all(np.isfinite(a)):
        raise NoiseBenchError(f"{path.name}: {a.shape}, not a record of FLAG")
    t, v = a[:, 0], a[:, 1]
    if np.any(np.diff(t) <= 0):
        raise NoiseBenchError(f"{path.name}: time does not rise")
    return t, v


def count_bits(t, v, vh: float, t0: float, nbits: int, bit: float = BIT,
               watch_from: float = WATCH_FROM) -> dict:
    """Bits from t0 on, on and off in turn (bit 0 on). An on bit is missed
    when FLAG is under vh at its end (DECIDE before it); an off bit is false
    when FLAG is over vh at any time point in [start + watch_from, end -
    DECIDE]. A record that ends before the last bit's end fails."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t[-1] < t0 + nbits * bit - 1e-12:
        raise NoiseBenchError(f"the record ends at {t[-1]:.4g} s, before its last bit")
    out = dict(on=0, miss=0, off=0, false=0)
    for k in range(nbits):
        a = t0 + k * bit
        e = a + bit - DECIDE
        if k % 2 == 0:
            out["on"] += 1
            if float(np.interp(e, t, v)) < vh:
                out["miss"] += 1
        else:
            out["off"] += 1
            m = (t >= a + watch_from) & (t <= e)
            if np.any(v[m] > vh) or float(np.interp(e, t, v)) > vh:
                out["false"] += 1
    return out


# ---- the decks -----------------------------------------------------------


def _drive(vdd: float, amp: float, shift: float, ac: bool) -> list:
    """The back end driven as the model's IF deck drives it (300 ohm a side at
    the switch node's DC), the tone keyed by the bits and the record (the
    file source on nz; an AC source in the calibration) added
    differentially; THR at the comparator shifted by a DC source."""
    noise = ["vnz nz 0 dc 0 ac 1"] if ac else [
        "anz %vd([nz 0]) rec",
        '.model rec filesource (file="record.txt" amploffset=[0] amplscale=[1] timeoffset=0 '
        "timescale=1 timerelative=false amplstep=false)",
        "rnz nz 0 1k",
    ]
    return [
        "vdd vdd 0 {vdd}",
        # enabled at the calibration's operating point (READY high there, as in
        # the model's IF deck); enabled at 0.1 us in a segment, as bench rx
        f"ven en_s 0 {vdd:g}" if ac else f"ven en_s 0 pwl(0 0 100n 0 101n {vdd:g})",
        "ren en_s en 100",
        f"vkey key 0 pulse(0 1 {T_START:.6g} 2n 2n {BIT - 2e-9:.6g} {2 * BIT:.6g})",
        *noise,
        f"bsp sp_s 0 v = 0.26 + 0.5*({amp:.6g}*v(key)*sin(2*3.14159265358979*{mb.F_IF:g}*time) + v(nz))",
        f"bsn sn_s 0 v = 0.26 - 0.5*({amp:.6g}*v(key)*sin(2*3.14159265358979*{mb.F_IF:g}*time) + v(nz))",
        "rsp sp_s srcp 300",
        "rsn sn_s srcn 300",
        f".include {mb.BACK}",
        f"vos thrc thr {shift:.6g}",
        "xcmp det thrc ready flag vdd 0 ibp_cmp enb cmp",
        "cfl flag 0 50f",
    ]


def cal_deck(header: str, netlist: str, vdd: float) -> str:
    """AC at 20 MHz from the record's node to the filter output, the
    receiver enabled and READY high (a calibration in power-down read 0.61
    where the enabled chain gives about 0.99: the IF stages' fast-settle
    switches load the filter while READY is low)."""
    probes = mb.stage_probes()
    lines = mb._head("noise cal: drive to the filter output at 20 MHz", header, netlist) + _drive(
        vdd, 0.0, 0.0, ac=True) + [
        # READY is a latch's output: its operating point can fall either way; the
        # calibration is taken in use, READY high (checked below)
        f".nodeset v(ready)={vdd:g}",
        ".control",
        "op",
        "let rdy = v(ready)",
        f'echo "{mb.TAG} calop ready=$&rdy"',
        f"ac lin 1 {mb.F_IF:g} {mb.F_IF:g}",
        f"let h = mag({probes[0][0]})",
        f'echo "{mb.TAG} cal h=$&h"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def seg_end(nbits: int) -> float:
    return T_START + nbits * BIT + 20e-9


def segment_deck(header: str, netlist: str, vdd: float, amp: float, shift: float,
                 nbits: int, seed: int) -> str:
    lines = mb._head(f"noise segment: {nbits} bits, record seed {seed}", header, netlist) + _drive(
        vdd, amp, shift, ac=False) + [
        ".save v(flag)",
        f".tran {TSTEP:g} {seg_end(nbits):.6g} 0 {TSTEP:g}",
        ".control",
        "run",
        "wrdata flag.txt v(flag)",
        f'echo "{mb.TAG} done seg=1"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run_segment(args) -> dict:
    work, deck, vdd, nbits, f, s, seed = args
    work.mkdir(parents=True, exist_ok=True)
    n = int(math.ceil(seg_end(nbits) / DT)) + 2
    write_record(work / "record.txt", shaped_record(f, s, n, DT, seed), DT)
    log = run_ngspice(deck, "seg", work)
    mb.one(mb.parse_tags(log), "done", seg=1)
    t, v = read_flag(work / "flag.txt")
    c = count_bits(t, v, 0.5 * vdd, T_START, nbits)
    for big in ("flag.txt", "record.txt"):  # tens of MB a segment; the counts are printed
        (work / big).unlink()
    return c


def main() -> int:
    if BITS < 2 or SEG_BITS < 2 or BITS % SEG_BITS or SEG_BITS % 2:
        print(f"noise bench: {BITS} bits in segments of {SEG_BITS}: not whole even segments", file=sys.stderr)
        return 2
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    jobs = int(os.environ.get("NOISE_JOBS", "1"))
    figs = {}
    try:
        nst = len(mb.wurx_if_stages())
        front = mb.front_figures(mb.run_ngspice(mb.front_deck(header, netlist, vdd, temp), "front", work), work)
        mb.run_ngspice(mb.mixer_deck(header, netlist, vdd), "mixer", work)
        g_mix = mb.tran_ratio(work / "mixer_tran.txt")
        back = mb.if_figures(mb.run_ngspice(mb.if_deck(header, netlist, vdd), "if", work), work, nst, vdd)
        b = mb.blocks(front, g_mix, back)
        shift = miss_shift(b)
        levels = pick_levels(b, shift)
        ctags = mb.parse_tags(run_ngspice(cal_deck(header, netlist, vdd), "cal", work))
        (h_cal,) = mb.need(mb.one(ctags, "cal"), "h")
        (rdy,) = mb.need(mb.one(ctags, "calop"), "ready")
        if rdy < 0.5 * vdd:
            raise NoiseBenchError(f"calibration with READY low ({rdy:.3g} V): the IF input is not as in use")
        f, s = record_density(b, h_cal)
        sigma = math.sqrt(float(np.trapezoid(s, f)))
        figs.update(shift_mv=1e3 * shift, sigma_in_uv=1e6 * sigma, cal_gain=h_cal)
        n_on, n_off = model.samples_per_bit(b), watched_samples(b)
        tasks, index = [], []
        for r, p in enumerate(levels, 1):
            amp = model.if_amplitude(p, b, trimmed=True) / h_cal
            for k in range(BITS // SEG_BITS):
                seed = SEED0 + 100 * r + k
                deck = segment_deck(header, netlist, vdd, amp, shift, SEG_BITS, seed)
                tasks.append((work / f"rec{r}" / f"seg{k}", deck, vdd, SEG_BITS, f, s, seed))
                index.append(r)
        with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
            counts = list(pool.map(run_segment, tasks))
        for r, p in enumerate(levels, 1):
            tot = dict(on=0, miss=0, off=0, false=0)
            for i, c in zip(index, counts):
                if i == r:
                    for key in tot:
                        tot[key] += c[key]
            if tot["on"] == 0 or tot["off"] == 0:
                raise NoiseBenchError(f"record {r}: no bit counted")
            pm, pf = model.rates_at(p, b, b.voff + shift, b.voff + shift, n_on, n_off)
            figs.update({
                f"level_dbm_{r}": p, f"model_miss_{r}": pm, f"miss_{r}": tot["miss"] / tot["on"],
                f"on_bits_{r}": tot["on"], f"model_false_{r}": pf,
                f"false_{r}": tot["false"] / tot["off"], f"off_bits_{r}": tot["off"],
            })
    except (NoiseBenchError, mb.BenchError, SpiceError, model.ModelError) as e:
        print(f"noise bench failed: {e}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
