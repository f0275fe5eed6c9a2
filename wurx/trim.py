"""The tester's trim procedure for the LNA bias (product code).

The tester holds the ITEST pin at vdd and reads its current, which is the LNA
input device M1's own drain current (design review R2). The 4-bit code sets
the mirror legs, I_M3 = Iu * (22 + 2 code) (cells/lna.spice), so the current rises with the code.
The procedure binary-searches the code whose reading lies nearest the target.

Guards (design review R6), each a TrimError:
- every reading carries the code echoed by the same analysis; a wrong echo,
  a non-finite value, a value outside 0.3 to 3 times the target, or a value
  equal to the reading before it (a stale measurement) is refused;
- codes 0 and 15 are read first, and a target outside I(0)..I(15) fails
  "out of span";
- the search halves the span [lo, hi] with I(lo) <= target <= I(hi), and
  keeps the nearer of the last two codes, so the residual is at most half a
  step.
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from typing import Callable, Iterable, Sequence

CODE_MIN = 0
CODE_MAX = 15
CODE_MID = 8
READ_LO, READ_HI = 0.3, 3.0  # plausible readings, as fractions of the target


class TrimError(RuntimeError):
    """A trim that cannot be trusted: the part is rejected, never passed."""


@dataclass(frozen=True)
class Reading:
    code: int  # the code echoed by the analysis that made the current
    current: float  # amperes


# A measurement takes the code to set and returns the reading of that setting.
Measure = Callable[[int], Reading]


@dataclass
class TrimResult:
    code: int
    current: float
    target: float
    readings: list = field(default_factory=list)  # (code, current) in order read

    @property
    def residual(self) -> float:
        """Signed distance of the trimmed current from target, as a fraction."""
        return (self.current - self.target) / self.target


class _Reader:
    """Reads codes through a measurement and applies the R6 guards."""

    def __init__(self, measure: Measure, target: float):
        if not (math.isfinite(target) and target > 0):
            raise TrimError(f"target {target!r} is not a positive current")
        self.measure = measure
        self.target = target
        self.readings: list = []
        self.values: dict = {}

    def read(self, code: int) -> float:
        if code in self.values:
            return self.values[code]
        r = self.measure(code)
        if not isinstance(r, Reading):
            raise TrimError(f"code {code}: measurement returned {r!r}, not a Reading")
        if r.code != code:
            raise TrimError(f"code {code}: the analysis echoed code {r.code}")
        i = r.current
        if not isinstance(i, (int, float)) or not math.isfinite(i):
            raise TrimError(f"code {code}: reading {i!r} is not a finite number")
        # plausible readings: the reach (I(0) at 0.58 of the mid code, review
        # D4) of a part 30 % low or high still lies inside 0.3 to 3 times
        if not (READ_LO * self.target <= i <= READ_HI * self.target):
            raise TrimError(
                f"code {code}: reading {i:.4g} A outside 0.3 to 3 times the target {self.target:.4g} A"
            )
        if self.readings and i == self.readings[-1][1]:
            raise TrimError(
                f"code {code}: reading {i:.6g} A repeats the reading of code {self.readings[-1][0]} (stale)"
            )
        self.readings.append((code, i))
        self.values[code] = i
        return i


def search(measure: Measure, target: float) -> TrimResult:
    """Binary-search the code whose current lies nearest the target."""
    rd = _Reader(measure, target)
    lo, hi = CODE_MIN, CODE_MAX
    i_lo, i_hi = rd.read(lo), rd.read(hi)
    if i_hi <= i_lo:
        raise TrimError(f"current does not rise with the code: I(0)={i_lo:.4g}, I(15)={i_hi:.4g}")
    if not (i_lo <= target <= i_hi):
        raise TrimError(
            f"out of span: target {target:.4g} A outside I(0)={i_lo:.4g} A .. I(15)={i_hi:.4g} A"
        )
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if rd.read(mid) < target:
            lo = mid
        else:
            hi = mid
    i_lo, i_hi = rd.values[lo], rd.values[hi]
    code = lo if abs(i_lo - target) < abs(i_hi - target) else hi
    return TrimResult(code=code, current=rd.values[code], target=target, readings=rd.readings)


def worst(values: Iterable[float]) -> float:
    """The value of largest magnitude, with its sign; fails on an empty or garbled list.
    Equal magnitudes of opposite sign give the positive one, whatever the order
    (review D7), so the reported sign never follows the input order."""
    vals = list(values)
    if not vals:
        raise TrimError("no values to judge")
    for v in vals:
        if not isinstance(v, (int, float)) or not math.isfinite(v):
            raise TrimError(f"value {v!r} is not a finite number")
    return max(vals, key=lambda v: (abs(v), v))


def worst_residual(results: Sequence[TrimResult]) -> float:
    """The worst trimmed residual of a lot of parts, as a signed fraction."""
    return worst(r.residual for r in results)


def table_measure(table: dict) -> Measure:
    """A measurement that reads a table of {code: Reading}, as the bench's one
    ngspice load per sample makes it. A code missing from the table fails."""

    def measure(code: int) -> Reading:
        if code not in table:
            raise TrimError(f"code {code}: no reading in the table")
        return table[code]

    return measure


# ---- Readings from the trim bench's ngspice log --------------------------
# The bench's control loop prints one line for each code and temperature,
# from the same operating point as the current it reports:
#   trim_reading temp=27 code=8 echo=8 ia=1.503e-03
# where echo is the code decoded from the TRIM pin voltages of that analysis.

_LINE = re.compile(
    r"^trim_reading temp=(?P<temp>\S+) code=(?P<code>\S+) echo=(?P<echo>\S+) ia=(?P<ia>\S+)\s*$"
)


def parse_readings(text: str) -> dict:
    """{temp: {code: Reading}} from the bench's log. A line that starts like
    a reading but does not parse, or a code read twice at one temperature,
    fails; so does a log with no reading at all."""
    out: dict = {}
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s.startswith("trim_reading"):
            continue
        m = _LINE.match(s)
        if not m:
            raise TrimError(f"line {n}: garbled reading {s!r}")
        try:
            temp = float(m["temp"])
            code = int(m["code"])
            echo = int(round(float(m["echo"])))
            ia = float(m["ia"])
        except ValueError as e:
            raise TrimError(f"line {n}: garbled reading {s!r}") from e
        tab = out.setdefault(temp, {})
        if code in tab:
            raise TrimError(f"line {n}: code {code} read twice at {temp} C")
        tab[code] = Reading(code=echo, current=ia)
    if not out:
        raise TrimError("no trim_reading line in the log")
    return out
