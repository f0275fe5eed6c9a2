"""The trim bench: the product trim procedure (wurx.trim) against ngspice.

Run by signoff as a command bench, once for each corner and mismatch sample,
in $SIGNOFF_DIR. The circuit is the package (cells/package.spice) with the
die's decoupling, `iref` and `lna_rf` (the lna with its on-chip spirals, as
the top wires them: cells/wurx.spice) on the die's supply, the 50 ohm load on
the pin, ITEST held at vdd on the board by the tester's ammeter, EN high.
ngspice is loaded twice, as the tester works: first at 27 C, where its
control loop sets each of the 16 codes on the TRIM pins, runs an operating
point, and prints one line for each (trim_reading ...) with the code
decoded from the TRIM pin voltages of that same analysis and the ITEST
current; the search reads that table. Then at -40 and 85 C for the code
found, the trimmed part's drift (the other codes are never read there):
18 operating points a part instead of 48, each the same analysis as before
(docs/convergence.md).
Figures (percent):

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
# The top level (cells/wurx.spice: package, die_decap, lna_rf), which the deck includes.
TOP = Path(__file__).resolve().parent.parent / "cells" / "wurx.spice"


def deck(header: str, netlist: str, vdd: float, temps=TEMPS, codes=None) -> str:
    """The bench's deck: a reading of each code in `codes` (default: all 16)
    at each temperature in `temps`, in that order."""
    codes = range(trim.CODE_MIN, trim.CODE_MAX + 1) if codes is None else codes
    lines = [
        "trim bench: package + iref + lna_rf, 50 ohm pin load, ITEST read at vdd on the board",
        f".include {header}",
        f".include {netlist}",
        f".include {TOP}",
        "vdd vdd 0 {vdd}",
        "vitest itest 0 {vdd}",
        "ven en 0 {vdd}",
        "vt0 trim0 0 0",
        "vt1 trim1 0 0",
        "vt2 trim2 0 0",
        "vt3 trim3 0 0",
        "rsrc rfin 0 50",
        "xpkg rfin vdd 0 itest rfin_d vdd_d vss_d itest_d vssrf_d vssls_d package",
        "xdec vdd_d vss_d itest_d vssrf_d die_decap",
        "xiref vdd_d vss_d en eni enb ready ibn_lna ibp_if1 ibp_if2 ibp_det ibp_cmp ibp_ifm iref",
        # the other blocks' bias inputs as NMOS diodes, as in the receiver
        "xd1 ibp_if1 ibp_if1 vss_d vss_d sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.6 as=0.6 pd=4.6 ps=4.6",
        "xd2 ibp_if2 ibp_if2 vss_d vss_d sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.6 as=0.6 pd=4.6 ps=4.6",
        "xd3 ibp_det ibp_det vss_d vss_d sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.6 as=0.6 pd=4.6 ps=4.6",
        "xd4 ibp_cmp ibp_cmp vss_d vss_d sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.6 as=0.6 pd=4.6 ps=4.6",
        "xd5 ibp_ifm ibp_ifm vss_d vss_d sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.6 as=0.6 pd=4.6 ps=4.6",
        "xlnarf rfin_d out vdd_d vssrf_d vssls_d itest_d ibn_lna trim3 trim2 trim1 trim0 eni enb lna_rf",
        ".control",
    ]
    for t in temps:
        lines.append(f"option temp={t:g}")
        for code in codes:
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
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    try:
        # 27 C: every code, read by the search
        log = run_ngspice(deck(header, netlist, vdd, temps=TEMPS[:1]), "trim", work)
        tables = trim.parse_readings(log)
        found = trim.search(trim.table_measure(tables[TEMPS[0]]), TARGET_A).code
        # the other temperatures: the code found, as the trimmed part holds it
        log = run_ngspice(deck(header, netlist, vdd, temps=TEMPS[1:], codes=[found]), "drift", work)
        tables.update(trim.parse_readings(log))
        fig = figures(tables)
    except SpiceError as e:
        print(f"trim failed: {e}", file=sys.stderr)
        return 1
    except trim.TrimError as e:
        print(f"trim failed: {e}", file=sys.stderr)
        return 1
    for k, v in fig.items():
        print(f"{k} = {v:.4g}" if isinstance(v, float) else f"trim_{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
