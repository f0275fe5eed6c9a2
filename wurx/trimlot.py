"""Lot summary of trim runs (product code: the tester's record of a lot).

Reads the trim bench's logs of many parts (one trim.log a sample folder, as
the trim bench writes them) and gives, at 27 C (review D4):

  parts            how many logs were read
  out_of_span      parts whose target lies outside I(0)..I(15)
  worst_pct        the worst trimmed residual (signed, wurx.trim.worst)
  untrimmed mean, sigma, least, greatest   signed (I(8) - target)/target
  margin_down_pct  least (target - I(0))/I(8) over the lot: how far the
                   reach goes below the lowest code any part needs
  margin_up_pct    least (I(15) - target)/I(8), the same upward

A negative margin is a part out of span. A log that can't be read (missing,
garbled, a guard of wurx.trim other than the span) fails the summary.

    python3 -m wurx.trimlot build/trim300/ss_cold/spec/trim
"""

from __future__ import annotations

import math
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Iterable

from wurx import trim
from wurx.trimbench import TARGET_A


@dataclass(frozen=True)
class Part:
    untrimmed: float  # signed fraction at the mid code
    margin_down: float  # (target - I(0)) / I(8)
    margin_up: float  # (I(15) - target) / I(8)
    residual: float | None  # signed fraction after trim; None when out of span


def part(text: str, target: float = TARGET_A) -> Part:
    """One part from its trim bench log."""
    t27 = trim.parse_readings(text).get(27.0)
    if t27 is None:
        raise trim.TrimError("no readings at 27 C")
    meas = trim.table_measure(t27)
    i0, i8, i15 = (meas(c).current for c in (trim.CODE_MIN, trim.CODE_MID, trim.CODE_MAX))
    for v in (i0, i8, i15):
        if not math.isfinite(v) or v <= 0:
            raise trim.TrimError(f"reading {v!r} is not a positive finite current")
    md, mu = (target - i0) / i8, (i15 - target) / i8
    residual = None
    if md >= 0 and mu >= 0:
        residual = trim.search(meas, target).residual
    return Part(untrimmed=(i8 - target) / target, margin_down=md, margin_up=mu, residual=residual)


def summary(parts: Iterable[Part]) -> dict:
    ps = list(parts)
    if len(ps) < 2:
        raise trim.TrimError("a lot needs at least two parts")
    u = [p.untrimmed for p in ps]
    trimmed = [p.residual for p in ps if p.residual is not None]
    return {
        "parts": len(ps),
        "out_of_span": sum(p.residual is None for p in ps),
        "worst_pct": 100 * trim.worst(trimmed) if trimmed else math.nan,
        "untrimmed_mean_pct": 100 * statistics.fmean(u),
        "untrimmed_sigma_pct": 100 * statistics.stdev(u),
        "untrimmed_least_pct": 100 * min(u),
        "untrimmed_greatest_pct": 100 * max(u),
        "margin_down_pct": 100 * min(p.margin_down for p in ps),
        "margin_up_pct": 100 * min(p.margin_up for p in ps),
    }


def main(argv: list) -> int:
    if len(argv) != 1:
        print("usage: python3 -m wurx.trimlot FOLDER (holding one folder a sample, each with trim.log)", file=sys.stderr)
        return 2
    logs = sorted(Path(argv[0]).glob("*/trim.log"))
    try:
        if not logs:
            raise trim.TrimError(f"{argv[0]}: no */trim.log")
        fig = summary(part(p.read_text()) for p in logs)
    except trim.TrimError as e:
        print(f"trimlot: {e}", file=sys.stderr)
        return 1
    for k, v in fig.items():
        print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
