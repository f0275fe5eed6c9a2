"""The model bench: block runs at the corner, the model, one run of the chain.

Run by signoff as a command bench (bench `model`), once for each corner, in
$SIGNOFF_DIR; every deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the
drawn lna and mixer extracted) and the top cells/wurx.spice. Four ngspice
runs, in turn, nothing cached or taken from another bench:

  front   the whole receiver, LO static (LOP high): the trim readings of
          codes 0..15 at 27 C (operating points, searched by the tester's
          procedure wurx.trim), then at the corner's temperature AC at the
          tone for codes 7, 8 and 9 (LNA gain, match, bias slope) and .noise
          at the LNA's output from LO - 1 GHz to LO + 1 GHz;
  mixer   the mixer fed at its RF pin from a 50 ohm source (a 1 mV tone at
          2.43 GHz), the LO running, loaded by iffilt, the IF chain and cmp
          (benches/back_core.inc): IF at the filter over RF at the pin;
  if      the IF back end (benches/back_core.inc: iref, iffilt from 300 ohm a
          side, wurx_if, cmp): AC gain of each IF stage at 20 MHz and of the
          chain over 0.1 MHz to 1 GHz, .noise at IFO, DET's response to a
          current at the followers' node (its noise bandwidth), the rest
          values of DET and THR, and a transient for each of ten IF amplitudes (each stage's
          limit, the detector's law, THR with FLAG high);
  chain   the whole receiver as bench conv drives it (-70 dBm at 2.43 GHz,
          code 8): the transistors' conversion gain.

Prints (name = number): gain_err_db = |model - transistors| at -70 dBm;
sensitivity_dbm (model); with them the model's own figures. Any failed run,
missing or garbled figure exits non-zero.
"""

from __future__ import annotations

import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, minimize_scalar

from wurx import model, trim
from wurx.trimbench import TARGET_A, SpiceError, alter_code, reading_lines, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "wurx.spice"
BACK = ROOT / "benches" / "back_core.inc"
LO = ROOT / "benches" / "lo.inc"
# the RF runs' largest step (10 ps, docs/convergence.md); make convergence
# halves it through the bench parameter tmax (signoff sets SIGNOFF_TMAX)
TMAX = os.environ.get("SIGNOFF_TMAX", "10p")
F_LO, F_RF, F_IF = 2.45e9, 2.43e9, 20e6
PIN_DBM = -70.0  # the chain's level, as bench conv (linear)
MIX_AMP = 1e-3  # the mixer block's RF tone, about the LNA's output at -70 dBm
IF_AMPS = (0.2e-3, 0.5e-3, 1e-3, 2e-3, 5e-3, 10e-3, 20e-3, 50e-3, 100e-3, 200e-3)
# The slicer's offset sigma: the worst corner's of bench slicer on the three-stage
# chain with the notch, 2.11 mV (30 samples a corner, 1.93 to 2.11 mV over the
# locked corners, docs/cmp.md); the rx_offset rows apply 3 sigma, +-6.4 mV. One
# value for every corner, the largest (not rerun in each model run).
SIGMA_OS = 2.11e-3
# DET's noise bandwidth is measured, not taken from sizes: an AC current into
# the followers' common node (envdet's DETA) and the response at DET, the
# comparator's input, through the envelope pole and the 40 MHz notch
# (cells/envdet.spice), at the corner's operating point.
DET_NODE = "deta"

TAG = "@@"


class BenchError(RuntimeError):
    """A block run or figure that cannot be trusted."""


# ---- parsing -------------------------------------------------------------

_PAIR = re.compile(r"(\w+)=(\S+)")


def parse_tags(text: str) -> list:
    """[(tag, {key: float})] from the log's lines '@@ tag k=v k=v'. A tagged
    line with a value that is not a finite number fails."""
    out = []
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s.startswith(TAG):
            continue
        parts = s[len(TAG):].split(None, 1)
        if not parts:
            raise BenchError(f"line {n}: empty tagged line")
        vals = {}
        for k, v in _PAIR.findall(parts[1] if len(parts) > 1 else ""):
            try:
                x = float(v)
            except ValueError as e:
                raise BenchError(f"line {n}: {k}={v!r} is not a number") from e
            if not math.isfinite(x):
                raise BenchError(f"line {n}: {k}={v} is not finite")
            vals[k] = x
        rest = _PAIR.sub("", parts[1] if len(parts) > 1 else "").strip()
        if rest:
            raise BenchError(f"line {n}: garbled tagged line {s!r}")
        out.append((parts[0], vals))
    return out


def one(tags: list, tag: str, **match) -> dict:
    """The single tagged line of this tag whose values hold `match`."""
    hits = [v for t, v in tags if t == tag and all(v.get(k) == x for k, x in match.items())]
    if len(hits) != 1:
        raise BenchError(f"{len(hits)} lines '{tag}' {match or ''} in the log, expected one")
    return hits[0]


def need(vals: dict, *keys: str) -> list:
    missing = [k for k in keys if k not in vals]
    if missing:
        raise BenchError(f"missing {missing} in {vals}")
    return [vals[k] for k in keys]


def read_spectrum(path: Path) -> tuple:
    """(f, y) from an ngspice wrdata file of one real vector."""
    a = read_columns(path, 1, min_rows=2)
    return a[:, 0], a[:, 1]


# ---- fits (measurement code, tested in tests/test_model.py) -------------


def fit_detector(a, step) -> tuple:
    """(U, eta) of step = eta U ln I0(a/U), least squares on log(step) over
    the points with a step of 1 mV to 0.3 V. At least three points."""
    pts = [(x, y) for x, y in zip(a, step) if 1e-3 <= y <= 0.3 and x > 0]
    if len(pts) < 3:
        raise BenchError(f"detector law: {len(pts)} usable points (step 1 mV to 0.3 V)")
    xa, ya = np.array(pts).T

    def res(p):
        u, eta = p
        return [math.log(model.det_step(x, u, eta)) - math.log(y) for x, y in zip(xa, ya)]

    r = least_squares(res, x0=[0.035, 1.0], bounds=([0.005, 0.2], [0.2, 2.0]))
    if not r.success:
        raise BenchError(f"detector law fit failed: {r.message}")
    u, eta = r.x
    return float(u), float(eta)


def fit_limit(x_in, y_out, g: float) -> float:
    """a_sat of y = a_sat tanh(g x / a_sat), least squares on log(y) over the
    points given. A stage that never leaves its small-signal gain by 1 dB
    in the points cannot show its limit: fails."""
    xs, ys = np.asarray(x_in, float), np.asarray(y_out, float)
    if len(xs) < 3 or np.any(xs <= 0) or np.any(ys <= 0):
        raise BenchError("limit fit: fewer than three positive points")
    if np.min(ys / (g * xs)) > 10 ** (-1 / 20):
        raise BenchError("limit fit: the stage never compresses by 1 dB in the points")

    def cost(ls):
        s = math.exp(ls)
        return float(np.sum((np.log(s * np.tanh(g * xs / s)) - np.log(ys)) ** 2))

    r = minimize_scalar(cost, bounds=(math.log(1e-3), math.log(10.0)), method="bounded")
    return float(math.exp(r.x))


def fourier_amp(t, v, f: float, t0: float, t1: float) -> float:
    """Amplitude of v at f by a single-bin Fourier integral over [t0, t1]
    (whole cycles), trapezoid rule on the simulator's own time points."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    m = (t >= t0) & (t <= t1)
    if m.sum() < 8:
        raise BenchError("Fourier window holds fewer than 8 points")
    w = 2 * math.pi * f
    c = np.trapezoid(v[m] * np.cos(w * t[m]), t[m])
    s = np.trapezoid(v[m] * np.sin(w * t[m]), t[m])
    return 2 * math.hypot(c, s) / (t1 - t0)


# ---- the decks -------------------------------------------------------------


def _wurx_if_instances(top: Path) -> list:
    """The instance lines of the subcircuit wurx_if in the top, as token
    lists (continuation lines are not used there)."""
    out, inside = [], False
    for line in top.read_text().splitlines():
        t = line.split()
        if not t:
            continue
        if t[0].lower() == ".subckt" and len(t) > 1 and t[1] == "wurx_if":
            inside = True
            continue
        if inside and t[0].lower() == ".ends":
            break
        if inside and t[0].lower().startswith("x"):
            out.append(t)
    return out


def wurx_if_stages(top: Path = TOP) -> list:
    """[(name, in_p, in_n, out_p, out_n)] of the ifamp instances in wurx_if,
    in the order of the chain, as nets of the subcircuit (ports upper case,
    inner nets lower); name is the instance's without its x (if1, ...)."""
    stages = [(t[0][1:].lower(), *t[1:5]) for t in _wurx_if_instances(top) if "ifamp" in t]
    if not stages:
        raise BenchError(f"{top}: no ifamp stage in wurx_if")
    # the chain's order: each stage's input is the one before's output
    first = [st for st in stages if st[1:3] == ("IFP", "IFN")]
    if len(first) != 1:
        raise BenchError(f"{top}: no single ifamp stage on IFP/IFN")
    chain = first
    while len(chain) < len(stages):
        nxt = [st for st in stages if st[1:3] == chain[-1][3:5]]
        if len(nxt) != 1:
            raise BenchError(f"{top}: the ifamp stages do not form one chain")
        chain += nxt
    if chain[-1][3:5] != ("IFOP", "IFON"):
        raise BenchError(f"{top}: the last ifamp stage does not drive IFOP/IFON")
    return chain


def envdet_instance(top: Path = TOP) -> str:
    """The name of the one envdet instance in wurx_if (lower case)."""
    found = [t[0].lower() for t in _wurx_if_instances(top) if t[-1] == "envdet"]
    if len(found) != 1:
        raise BenchError(f"{top}: {len(found)} envdet instances in wurx_if, expected one")
    return found[0]


def back_nets(back: Path = BACK, top: Path = TOP) -> dict:
    """Map wurx_if's port names to the nets back_core.inc wires them to."""
    ports = None
    for line in top.read_text().splitlines():
        t = line.split()
        if len(t) > 2 and t[0].lower() == ".subckt" and t[1] == "wurx_if":
            ports = t[2:]
    inst = None
    for line in back.read_text().splitlines():
        t = line.split()
        if t and t[-1] == "wurx_if" and t[0].lower().startswith("x"):
            inst = t
    if ports is None or inst is None or len(inst) - 2 != len(ports):
        raise BenchError("wurx_if: its ports and back_core.inc's instance do not match")
    return {"name": inst[0], **dict(zip(ports, inst[1:-1]))}


def stage_probes() -> list:
    """ngspice expressions of each stage's differential input and output in
    the back-end deck."""
    nets = back_nets()

    def net(n):
        return nets[n] if n in nets else f"{nets['name']}.{n}"

    return [(f"v({net(a)},{net(b)})", f"v({net(c)},{net(d)})") for _, a, b, c, d in wurx_if_stages()]


def _head(title: str, header: str, netlist: str) -> list:
    return [title, f".include {header}", f".include {netlist}", f".include {TOP}"]


def _trim_sources(vdd: float, code: int, ref: str = "0") -> list:
    return [f"vt{b} trim{b} {ref} {vdd if (code >> b) & 1 else 0.0:g}" for b in range(4)]


def front_deck(header: str, netlist: str, vdd: float, temp: float) -> str:
    lines = _head("model front: whole receiver, LO static, trim readings, LNA gain and noise",
                  header, netlist) + [
        "vdd vdd 0 {vdd}",
        "vit itest_s 0 {vdd}",
        "vam itest_s itest 0",
        "ven en 0 {vdd}",
        *_trim_sources(vdd, 8),
        "vs rf_s 0 dc 0 ac 1",
        "rs rf_s rfin 50",
        "vlop lop_s 0 {vdd}",
        "vlon lon_s 0 0",
        "rlop lop_s lop 50",
        "rlon lon_s lon 50",
        "xdut vdd 0 itest rfin lop lon en trim3 trim2 trim1 trim0 flag vssd wurx",
        "cfl flag 0 50f",
        "* .noise takes no net inside a subcircuit: a probe copies the LNA's output (no load)",
        "eprobe lnaprobe 0 xdut.xdie.xfront.lnaout 0 1",
        ".control",
        "option temp=27",
    ]
    for code in range(trim.CODE_MIN, trim.CODE_MAX + 1):
        lines += reading_lines(vdd, code, 27.0, "i(vam)")
    lines.append(f"option temp={temp:g}")
    for code in (7, 9, 8):
        lines += alter_code(vdd, code) + [
            "op",
            "let ia = i(vam)",
            f'echo "{TAG} lnaop code={code} ia=$&ia"',
            f"ac lin 1 {F_RF:g} {F_RF:g}",
            "let g = mag(v(xdut.xdie.xfront.lnaout)/v(rfin))",
            "let pr = mag(v(rfin))",
            f'echo "{TAG} lna code={code} g=$&g pin=$&pr"',
        ]
    lines += [
        f"noise v(lnaprobe) vs lin 401 {F_LO - 1e9:g} {F_LO + 1e9:g}",
        "setplot previous",  # noise leaves the integrated plot current; the spectra are the one before
        "wrdata front_noise.txt onoise_spectrum",
        f'echo "{TAG} done front=1"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def _lo(vdd: float, ref: str = "0") -> list:
    """The benches' LO (benches/lo.inc): both sides at vdd/2 at t = 0, so both
    switches are half on at the operating point and the IF starts balanced
    (as bench conv)."""
    return [f".include {LO}", f"xlo lop lon {ref} lo"]


def mixer_deck(header: str, netlist: str, vdd: float) -> str:
    lines = _head("model mixer: the mixer from a 50 ohm source, LO running, the IF back end as load",
                  header, netlist) + [
        "vdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        f"vrf rf_s 0 sin(0 {MIX_AMP:g} {F_RF:g})",
        "rrf rf_s rfn 50",
        *_lo(vdd),
        "xmix rfn lop lon srcp srcn vdd 0 eni enb ready mixer",
        "cw_mixp srcp 0 5f",
        "cw_mixn srcn 0 5f",
        f".include {BACK}",
        "xcmp det thr ready flag vdd 0 ibp_cmp enb cmp",
        "cfl flag 0 50f",
        ".save v(rfn) v(ifp) v(ifn)",
        # 10 ps steps at most (docs/convergence.md, review F7); KLU
        ".option klu acct",
        f".tran 10p 0.4u 0 {TMAX}",
        ".control",
        "run",
        "rusage all",  # the run's cost (docs/convergence.md)
        "wrdata mixer_tran.txt v(rfn) v(ifp) v(ifn)",
        f'echo "{TAG} done mixer=1"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def _if_drive(vdd: float) -> list:
    """The IF back end's drive and load: iffilt from 300 ohm a side at the
    switch node's DC, the chain as wired in the top, the comparator."""
    return [
        "vdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        f"vsp sp_s 0 dc 0.26 ac 0.5 sin(0.26 0 {F_IF:g} 0 0 0)",
        f"vsn sn_s 0 dc 0.26 ac 0.5 180 sin(0.26 0 {F_IF:g} 0 0 180)",
        "rsp sp_s srcp 300",
        "rsn sn_s srcn 300",
        f".include {BACK}",
        "xcmp det thr ready flag vdd 0 ibp_cmp enb cmp",
        "cfl flag 0 50f",
    ]


def _stage_gains(probes: list) -> list:
    """AC at the IF: each stage's gain, loaded by the next, tagged 'stage'."""
    lines = [f"ac lin 1 {F_IF:g} {F_IF:g}"]
    for k, (pin, pout) in enumerate(probes, 1):
        lines += [f"let g = mag({pout}/{pin})", f'echo "{TAG} stage n={k} g=$&g"']
    return lines


def if_gain_deck(header: str, netlist: str, vdd: float) -> str:
    """The IF stages' gains alone (bench modelif): the operating point and
    the AC of the if deck, without its noise and transients."""
    lines = _head("model if gains: each IF stage's gain at 20 MHz, as the model takes it",
                  header, netlist) + _if_drive(vdd) + [".control", "op", *_stage_gains(stage_probes()),
                                                      f'echo "{TAG} done ifgain=1"', ".endc", ".end", ""]
    return "\n".join(lines)


def if_deck(header: str, netlist: str, vdd: float) -> str:
    probes = stage_probes()
    deta = f"{back_nets()['name']}.{envdet_instance()}.{DET_NODE}"
    lines = _head("model if: the IF back end (iffilt from 300 ohm a side, wurx_if, cmp)",
                  header, netlist) + _if_drive(vdd) + [
        f"idet 0 {deta} dc 0 ac 0",
        ".control",
        "op",
        "let det0 = v(det)",
        "let thr0 = v(thr)",
        "let rdy0 = v(ready)",
        "let flag0 = v(flag)",
        f'echo "{TAG} rest det=$&det0 thr=$&thr0 ready=$&rdy0 flag=$&flag0"',
        *_stage_gains(probes),
        "ac dec 20 1e5 1e9",
        f"let gifc = mag({probes[-1][1]}/{probes[0][0]})",
        "wrdata if_gain.txt gifc",
        f"noise {probes[-1][1]} vsp dec 20 1e5 1e9",
        "setplot previous",  # noise leaves the integrated plot current; the spectra are the one before
        "wrdata if_noise.txt onoise_spectrum",
        # DET's response to a current at the followers' node, the IF source silent
        "alter @vsp[acmag] = 0",
        "alter @vsn[acmag] = 0",
        "alter @idet[acmag] = 1",
        "ac dec 20 1e5 1e9",
        "let zdet = mag(v(det))",
        "wrdata det_tf.txt zdet",
        "alter @idet[acmag] = 0",
    ]
    cols = " ".join(["v(det)", "v(thr)", "v(flag)"] + [p for pair in probes for p in pair])
    for n, amp in enumerate(IF_AMPS):
        lines += [
            f"alter @vsp[sin] = [ 0.26 {amp / 2:g} {F_IF:g} 0 0 0 ]",
            f"alter @vsn[sin] = [ 0.26 {amp / 2:g} {F_IF:g} 0 0 180 ]",
            "tran 0.1n 0.5u 0 0.1n",
            f"wrdata if_tran{n}.txt {cols}",
        ]
    lines += [f'echo "{TAG} done if=1"', ".endc", ".end", ""]
    return "\n".join(lines)


def chain_deck(header: str, netlist: str, vdd: float) -> str:
    vrf = 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (PIN_DBM / 10))
    lines = _head("model chain: the whole receiver, RF pin to IFO at 20 MHz (as bench conv)",
                  header, netlist) + [
        "vdd vdd 0 {vdd}",
        "vmi vdd itest 0",
        "ven en vssd {vdd}",
        *_trim_sources(vdd, 8, "vssd"),
        *_lo(vdd, "vssd"),
        f"vrf rf_s 0 sin(0 {vrf:.6g} {F_RF:g})",
        "rrf rf_s rfin 50",
        "xdut vdd 0 itest rfin lop lon en trim3 trim2 trim1 trim0 flag vssd wurx",
        "cfl flag vssd 50f",
        ".save v(rfin) v(xdut.ifop) v(xdut.ifon)",
        # 10 ps steps at most (docs/convergence.md, review F7); KLU
        ".option klu acct",
        f".tran 10p 0.4u 0 {TMAX}",
        ".control",
        "run",
        "rusage all",  # the run's cost (docs/convergence.md)
        "wrdata chain_tran.txt v(rfin) v(xdut.ifop) v(xdut.ifon)",
        f'echo "{TAG} done chain=1"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ---- reading the runs ------------------------------------------------------


def read_columns(path: Path, ncols: int, min_rows: int = 10) -> np.ndarray:
    """wrdata of n vectors: 2n columns (scale, value) repeated; returns
    [scale, v1, ..., vn]. A missing file, a garbled or short one, or a
    value that is not finite fails."""
    if not path.exists():
        raise BenchError(f"{path.name}: not written")
    try:
        a = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        raise BenchError(f"{path.name}: garbled ({e})") from e
    if a.shape[1] != 2 * ncols or a.shape[0] < min_rows or not np.all(np.isfinite(a)):
        raise BenchError(f"{path.name}: {a.shape} where {ncols} vectors were written")
    return np.column_stack([a[:, 0]] + [a[:, 2 * k + 1] for k in range(ncols)])


def front_figures(log: str, work: Path) -> dict:
    tags = parse_tags(log)
    one(tags, "done", front=1)
    table = trim.parse_readings(log)
    if 27.0 not in table:
        raise BenchError("no trim readings at 27 C")
    res = trim.search(trim.table_measure(table[27.0]), TARGET_A)
    i8 = table[27.0][8].current
    lna = {c: {**one(tags, "lna", code=c), **one(tags, "lnaop", code=c)} for c in (7, 8, 9)}
    for c, v in lna.items():
        need(v, "ia", "g", "pin")
    alpha = math.log(lna[9]["g"] / lna[7]["g"]) / math.log(lna[9]["ia"] / lna[7]["ia"])
    f, s = read_spectrum(work / "front_noise.txt")
    return {
        "g_lna": lna[8]["g"],
        "pin_ratio": lna[8]["pin"],
        "trim_eps": res.residual,
        "trim_code": res.code,
        "lna_alpha": alpha,
        "i_code8": i8 / TARGET_A,
        "noise_rf_f": f,
        "noise_rf": s**2,
    }


def tran_ratio(path: Path) -> float:
    """IF (differential, 20 MHz) over RF (2.43 GHz) amplitude from a wrdata
    file of v(rf), v(ifp), v(ifn), over whole cycles of both, 0.2 to 0.4 us
    (the IF starts balanced, settled by 0.2 us)."""
    a = read_columns(path, 3)
    t0, t1 = 0.2e-6, 0.4e-6
    rf = fourier_amp(a[:, 0], a[:, 1], F_RF, t0, t1)
    iff = fourier_amp(a[:, 0], a[:, 2] - a[:, 3], F_IF, t0, t1)
    if rf <= 0:
        raise BenchError(f"{path.name}: no RF")
    return iff / rf


def stage_gains(tags: list, nstages: int) -> list:
    """Each IF stage's gain from the 'stage' lines, in the chain's order."""
    return [need(one(tags, "stage", n=k), "g")[0] for k in range(1, nstages + 1)]


def if_figures(log: str, work: Path, nstages: int, vdd: float) -> dict:
    tags = parse_tags(log)
    one(tags, "done", **{"if": 1})
    det0, thr0 = need(one(tags, "rest"), "det", "thr")
    g = stage_gains(tags, nstages)
    fg, gifc = read_spectrum(work / "if_gain.txt")
    fn, sn = read_spectrum(work / "if_noise.txt")
    if len(fg) != len(fn) or np.max(np.abs(fg / fn - 1)) > 1e-6:
        raise BenchError("IF gain and noise on different frequencies")
    amps_in = [[] for _ in range(nstages)]
    amps_out = [[] for _ in range(nstages)]
    a_det, steps, thr_hi = [], [], []
    t0, t1 = 0.3e-6, 0.5e-6
    for n in range(len(IF_AMPS)):
        a = read_columns(work / f"if_tran{n}.txt", 3 + 2 * nstages)
        t = a[:, 0]
        m = (t >= t0) & (t <= t1)
        for k in range(nstages):
            amps_in[k].append(fourier_amp(t, a[:, 4 + 2 * k], F_IF, t0, t1))
            amps_out[k].append(fourier_amp(t, a[:, 5 + 2 * k], F_IF, t0, t1))
        a_det.append(amps_out[-1][-1] / 2)
        steps.append(float(np.trapezoid(a[m, 1], t[m]) / (t1 - t0)) - det0)
        if np.min(a[m, 3]) > 0.5 * vdd:  # FLAG held high over the window

            thr_hi.append(float(np.trapezoid(a[m, 2], t[m]) / (t1 - t0)))
    if not thr_hi:
        raise BenchError("FLAG never held high in the IF transients: no hysteresis reading")
    a_sat = []
    for k in range(nstages):
        xs, ys = np.array(amps_in[k]), np.array(amps_out[k])
        a_sat.append(fit_limit(xs, ys, g[k]))
    u, eta = fit_detector(a_det, steps)
    fz, zdet = read_spectrum(work / "det_tf.txt")
    try:
        bv = model.noise_bandwidth(fz, zdet)
    except model.ModelError as e:
        raise BenchError(f"det_tf.txt: {e}") from e
    return {
        "det0": det0,
        "voff": thr0 - det0,
        "hyst": thr0 - thr_hi[0],  # the smallest IF that holds FLAG high: least common-mode move
        "g_if": g,
        "a_sat": a_sat,
        "det_u": u,
        "det_eta": eta,
        "det_bv": bv,
        "noise_if_f": fg,
        "g_ifc": gifc,
        "noise_if_own": sn**2,
    }


def blocks(front: dict, g_mix: float, back: dict) -> model.Blocks:
    """The model's parameters: the IF grid is the back end's; the LNA's
    output noise is read at LO - f and LO + f of it."""
    f = back["noise_if_f"]
    frf, srf = front["noise_rf_f"], front["noise_rf"]
    if F_LO - f.max() < frf.min() - 1 or F_LO + f.max() > frf.max() + 1:
        raise BenchError("the LNA's noise does not cover LO +- the IF grid")
    s_rf = np.interp(F_LO - f, frf, srf) + np.interp(F_LO + f, frf, srf)
    b = model.Blocks(
        g_lna=front["g_lna"], pin_ratio=front["pin_ratio"], trim_eps=front["trim_eps"],
        lna_alpha=front["lna_alpha"], i_code8=front["i_code8"], g_mix=g_mix,
        g_if=back["g_if"], a_sat=back["a_sat"], det_u=back["det_u"], det_eta=back["det_eta"],
        det_bv=back["det_bv"], voff=back["voff"], hyst=back["hyst"], sigma_os=SIGMA_OS,
        noise_f=f, s_rf=s_rf, g_ifc=back["g_ifc"], s_if_own=back["noise_if_own"], f_if=F_IF,
    )
    b.check()
    return b


def main_ifgain(work: Path, vdd: float, header: str, netlist: str) -> int:
    """Bench modelif: each IF stage's gain at 20 MHz from the model's own
    IF deck (AC alone), the parameter g_if the model takes; printed as
    <stage>_gain_db (if1, ifm, if2 as named in wurx_if)."""
    try:
        names = [st[0] for st in wurx_if_stages()]
        tags = parse_tags(run_ngspice(if_gain_deck(header, netlist, vdd), "ifgain", work))
        one(tags, "done", ifgain=1)
        g = stage_gains(tags, len(names))
    except (BenchError, SpiceError) as e:
        print(f"modelif bench failed: {e}", file=sys.stderr)
        return 1
    for name, gk in zip(names, g):
        if not (math.isfinite(gk) and gk > 0):
            print(f"modelif bench failed: stage {name} gain {gk!r}", file=sys.stderr)
            return 1
        print(f"{name}_gain_db = {20 * math.log10(gk):.5g}")
    return 0


def main(argv: list | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["if"]):
        print("usage: python3 -m wurx.modelbench [if]", file=sys.stderr)
        return 2
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    if argv == ["if"]:
        return main_ifgain(work, vdd, header, netlist)
    try:
        names = [st[0] for st in wurx_if_stages()]
        nst = len(names)
        front = front_figures(run_ngspice(front_deck(header, netlist, vdd, temp), "front", work), work)
        run_ngspice(mixer_deck(header, netlist, vdd), "mixer", work)
        g_mix = tran_ratio(work / "mixer_tran.txt")
        back = if_figures(run_ngspice(if_deck(header, netlist, vdd), "if", work), work, nst, vdd)
        run_ngspice(chain_deck(header, netlist, vdd), "chain", work)
        chain = 20 * math.log10(tran_ratio(work / "chain_tran.txt"))
        b = blocks(front, g_mix, back)
        gain = model.conversion_gain_db(PIN_DBM, b)
        sens = model.model_sensitivity(b)
        var, _, _ = model.noise_per_side(b)
    except (BenchError, SpiceError, trim.TrimError, model.ModelError) as e:
        print(f"model bench failed: {e}", file=sys.stderr)
        return 1
    if sens is None:
        print("model bench: no level up to -20 dBm has both rates under 1e-3", file=sys.stderr)
        return 1
    figs = {
        "gain_err_db": abs(gain - chain),
        "sensitivity_dbm": sens,
        "gain_db": gain,
        "chain_gain_db": chain,
        "lna_gain_db": 20 * math.log10(b.g_lna),
        "mixer_gain_db": 20 * math.log10(g_mix),
        "if_gain_db": 20 * math.log10(math.prod(b.g_if)),
        "voff_mv": 1e3 * b.voff,
        "hyst_mv": 1e3 * b.hyst,
        "det_u_mv": 1e3 * b.det_u,
        "det_eta": b.det_eta,
        "det_bv_mhz": 1e-6 * b.det_bv,
        "noise_ifo_mv": 1e3 * 2 * math.sqrt(var),
        "trim_eps_pct": 100 * b.trim_eps,
    }
    for name, g, s in zip(names, b.g_if, b.a_sat):  # by instance: if1, ..., if2 the limiting one
        figs[f"{name}_gain_db"] = 20 * math.log10(g)
        figs[f"{name}_limit_mv"] = 1e3 * s
    # the parameters, for the datasheet's curves (wurx/plot_model.py); never read back here
    (work / "model_blocks.json").write_text(json.dumps(
        {**b.to_dict(), "corner": os.environ.get("SIGNOFF_CORNER", ""), "chain_gain_db": chain}, indent=1))
    for k, v in figs.items():
        print(f"{k} = {v:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
