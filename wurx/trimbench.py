"""The trim bench: the product trim procedure (wurx.trim) against ngspice.

Run by signoff as a command bench, once for each corner and mismatch sample,
in $SIGNOFF_DIR. The circuit is `iref` + `lna` with its four coils and the
50 ohm load on the pin, ITEST held at vdd by the tester's ammeter, EN high.
ngspice is loaded once: its control loop sets each code on the TRIM pins
and each temperature, runs an operating point, and prints one line for each
(trim_reading ...) with the code decoded from the TRIM pin voltages of that
same analysis and the ITEST current. The search then reads that table at
27 C. Figures (percent):

  error_pct      |I(found code) - target| / target, 27 C
  span_down_pct  (I(8) - I(0)) / I(8)
  span_up_pct    (I(15) - I(8)) / I(8)
  untrimmed_pct  |I(8) - target| / target
  untrimmed_signed_pct  (I(8) - target) / target, signed (review D4)
  drift_pct      largest |I_T(found) - I_27(found)| / I_27(found), T = -40, 85 C

Any failure (ngspice error, a missing or garbled reading, a trim guard)
exits non-zero, so the run fails and never passes silently.
"""

from __future__ import annotations

import math
import os
import subprocess
import sys
from pathlib import Path

from wurx import trim

# The LNA's designed mid-code bias, the tester's target (M1's own current).
TARGET_A = 1.5e-3
TEMPS = (27.0, -40.0, 85.0)
# The coils of the top level (cells/wurx.spice), whose values the bench takes.
COILS = ("lg", "ls", "la", "lout")


def coil_values(top: Path) -> dict:
    """Coil values as the top level instantiates them (xlg ... l=...)."""
    vals = {}
    for line in top.read_text().splitlines():
        t = line.split()
        if len(t) >= 4 and t[0].lower() in ("xlg", "xls", "xla", "xlout") and t[3] == "coil":
            for w in t[4:]:
                if w.startswith("l="):
                    vals[t[0][1:].lower()] = w[2:]
    missing = [k for k in COILS if k not in vals]
    if missing:
        raise trim.TrimError(f"{top}: no value for coil(s) {missing}")
    return vals


def deck(header: str, netlist: str, vdd: float, coils: dict) -> str:
    lines = [
        "trim bench: iref + lna + coils, 50 ohm pin load, ITEST read at vdd",
        f".include {header}",
        f".include {netlist}",
        f".include {Path(__file__).resolve().parent.parent / 'cells' / 'coil.spice'}",
        "vdd vdd 0 {vdd}",
        "vitest itest 0 {vdd}",
        "ven en 0 {vdd}",
        "vt0 trim0 0 0",
        "vt1 trim1 0 0",
        "vt2 trim2 0 0",
        "vt3 trim3 0 0",
        "rsrc rfin 0 50",
        f"xlg rfin rfg coil l={coils['lg']}",
        f"xls src 0 coil l={coils['ls']}",
        f"xla d1 s2 coil l={coils['la']}",
        f"xlout out itest coil l={coils['lout']}",
        "xiref vdd 0 en eni enb ready ibn_lna ibp_if1 ibp_if2 ibp_det ibp_cmp ibp_ifm iref",
        # the other blocks' bias inputs as NMOS diodes, as in the receiver
        "xd1 ibp_if1 ibp_if1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.6 as=0.6 pd=4.6 ps=4.6",
        "xd2 ibp_if2 ibp_if2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.6 as=0.6 pd=4.6 ps=4.6",
        "xd3 ibp_det ibp_det 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.6 as=0.6 pd=4.6 ps=4.6",
        "xd4 ibp_cmp ibp_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.6 as=0.6 pd=4.6 ps=4.6",
        "xd5 ibp_ifm ibp_ifm 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.6 as=0.6 pd=4.6 ps=4.6",
        "xlna rfg src d1 s2 out vdd 0 ibn_lna trim3 trim2 trim1 trim0 eni enb lna",
        ".control",
    ]
    for t in TEMPS:
        lines.append(f"option temp={t:g}")
        for code in range(trim.CODE_MIN, trim.CODE_MAX + 1):
            lines += reading_lines(vdd, code, t, "-i(vitest)")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def alter_code(vdd: float, code: int) -> list:
    """Control lines that set a code on the TRIM pins' sources vt0..vt3."""
    return [f"alter vt{b} dc={vdd if (code >> b) & 1 else 0.0:g}" for b in range(4)]


def reading_lines(vdd: float, code: int, temp: float, current: str) -> list:
    """Control lines for one reading: set the code, run an operating point,
    and print the code decoded from the TRIM pins of that same analysis with
    the ITEST current (the expression `current`), in trim.parse_readings'
    format."""
    return alter_code(vdd, code) + [
        "op",
        f"let echo = floor(v(trim0)/{vdd:g} + 0.5) + 2*floor(v(trim1)/{vdd:g} + 0.5)"
        f" + 4*floor(v(trim2)/{vdd:g} + 0.5) + 8*floor(v(trim3)/{vdd:g} + 0.5)",
        f"let ia = {current}",
        f'echo "trim_reading temp={temp:g} code={code} echo=$&echo ia=$&ia"',
    ]


class SpiceError(RuntimeError):
    """An ngspice run that failed or reported an error."""


def run_ngspice(deck_text: str, name: str, work: Path) -> str:
    """Write NAME.sp in work, run ngspice on it there, keep NAME.log, and
    return the log. Fails on a non-zero exit or an error in the log."""
    path = work / f"{name}.sp"
    path.write_text(deck_text)
    r = subprocess.run(["ngspice", "-b", str(path)], cwd=work, capture_output=True, text=True,
                       timeout=3600)
    log = r.stdout + r.stderr
    (work / f"{name}.log").write_text(log)
    if r.returncode != 0:
        raise SpiceError(f"{name}: ngspice exit {r.returncode}; see {name}.log")
    for bad in ("Error", "error:", "singular matrix", "Timestep too small"):
        if bad in log:
            raise SpiceError(f"{name}: ngspice reported '{bad}'; see {name}.log")
    return log


def reading(table: dict, code: int) -> float:
    """One reading outside the search (mid code, other temperatures), with
    the same echo and finiteness guards."""
    r = trim.table_measure(table)(code)
    if r.code != code:
        raise trim.TrimError(f"code {code}: the analysis echoed code {r.code}")
    if not isinstance(r.current, (int, float)) or not math.isfinite(r.current):
        raise trim.TrimError(f"code {code}: reading {r.current!r} is not a finite number")
    return r.current


def figures(tables: dict, target: float = TARGET_A) -> dict:
    """The bench's figures from {temp: {code: Reading}}."""
    for t in TEMPS:
        if t not in tables:
            raise trim.TrimError(f"no readings at {t:g} C")
    t27 = tables[27.0]
    res = trim.search(trim.table_measure(t27), target)
    i8 = reading(t27, trim.CODE_MID)
    i0 = reading(t27, trim.CODE_MIN)
    i15 = reading(t27, trim.CODE_MAX)
    drift = []
    for t in TEMPS[1:]:
        drift.append((reading(tables[t], res.code) - res.current) / res.current)
    return {
        "error_pct": abs(res.residual) * 100,
        "span_down_pct": (i8 - i0) / i8 * 100,
        "span_up_pct": (i15 - i8) / i8 * 100,
        "untrimmed_pct": abs(i8 - target) / target * 100,
        "untrimmed_signed_pct": (i8 - target) / target * 100,
        "drift_pct": abs(trim.worst(drift)) * 100,
        "code": res.code,
    }


def main() -> int:
    root = Path(__file__).resolve().parent.parent
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    coils = coil_values(root / "cells" / "wurx.spice")
    try:
        log = run_ngspice(deck(header, netlist, vdd, coils), "trim", work)
    except SpiceError as e:
        print(f"trim failed: {e}", file=sys.stderr)
        return 1
    try:
        fig = figures(trim.parse_readings(log))
    except trim.TrimError as e:
        print(f"trim failed: {e}", file=sys.stderr)
        return 1
    for k, v in fig.items():
        print(f"{k} = {v:.4g}" if isinstance(v, float) else f"trim_{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
