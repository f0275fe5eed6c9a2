"""The cost of the transient runs of a signoff output folder (review F6).

Each RF bench ends its control block with `rusage all` after `.option acct`,
so its ngspice log holds the run's timepoints, rejected timepoints, Newton
iterations and the time spent loading the devices and in the whole analysis.
This reads every run.log under a folder (signoff sim or signoff run's out
folder; a command bench's decks write *.log beside their command.log) that
holds such lines, and prints one markdown row a bench: runs, timepoints a
run, rejected share, iterations a timepoint, the device-load share of the
analysis time, and the summed analysis time (one ngspice thread: its CPU
time when the machine is not oversubscribed).

    python3 -m wurx.costs FOLDER [FOLDER ...]

A log that names the run's statistics only in part, or a value that is not a
number, fails: a run's cost is never left out silently.
"""

from __future__ import annotations

import re
import sys
from dataclasses import dataclass
from pathlib import Path

FIELDS = {
    "points": r"Transient timepoints",
    "rejected": r"Rejected timepoints",
    "iterations": r"Transient iterations",
    "load_s": r"Transient load time",
    "analysis_s": r"Transient analysis time",
}


class CostError(RuntimeError):
    """A log whose statistics are missing or garbled."""


@dataclass
class RunCost:
    bench: str
    points: float
    rejected: float
    iterations: float
    load_s: float
    analysis_s: float


def parse(text: str, bench: str, name: str = "log") -> RunCost | None:
    """The statistics of one log; None if it holds none (no transient with
    rusage). Some but not all of them, or a value not a number, fails."""
    found = {}
    for key, label in FIELDS.items():
        # the last value printed under the label (rusage prints once a run)
        hits = re.findall(rf"^{label} = (\S+)\s*$", text, re.M)
        if hits:
            try:
                found[key] = float(hits[-1])
            except ValueError:
                raise CostError(f"{name}: '{label}' is not a number: {hits[-1]!r}") from None
    if not found:
        return None
    missing = [FIELDS[k] for k in FIELDS if k not in found]
    if missing:
        raise CostError(f"{name}: no {', '.join(missing)}")
    if found["points"] <= 0 or found["analysis_s"] <= 0:
        raise CostError(f"{name}: an empty run")
    return RunCost(bench, **found)


def bench_of(path: Path, root: Path) -> str:
    """The bench a log belongs to: the folder under spec/ (signoff's layout
    is OUT/spec/BENCH/POINT/run.log), else the log's parent folder."""
    parts = path.relative_to(root).parts
    if "spec" in parts and parts.index("spec") + 1 < len(parts) - 1:
        return parts[parts.index("spec") + 1]
    return path.parent.name


def collect(folders) -> list:
    runs = []
    for folder in map(Path, folders):
        if not folder.is_dir():
            raise CostError(f"{folder}: no such folder")
        for log in sorted(folder.rglob("*.log")):
            cost = parse(log.read_text(errors="replace"), bench_of(log, folder), str(log))
            if cost:
                runs.append(cost)
    if not runs:
        raise CostError("no run with its statistics (.option acct and rusage all) in " + ", ".join(map(str, folders)))
    return runs


def table(runs: list) -> str:
    rows = ["| bench | runs | timepoints a run | rejected | iterations a point | device load | analysis time, summed |",
            "|---|---|---|---|---|---|---|"]
    for bench in sorted({r.bench for r in runs}):
        rs = [r for r in runs if r.bench == bench]
        pts = sum(r.points for r in rs)
        rows.append(
            f"| {bench} | {len(rs)} | {pts / len(rs) / 1e3:.0f}k | {100 * sum(r.rejected for r in rs) / pts:.1f} % "
            f"| {sum(r.iterations for r in rs) / pts:.2f} | {100 * sum(r.load_s for r in rs) / sum(r.analysis_s for r in rs):.0f} % "
            f"| {sum(r.analysis_s for r in rs) / 60:.1f} min |")
    return "\n".join(rows)


def main(argv: list | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python3 -m wurx.costs FOLDER [FOLDER ...]", file=sys.stderr)
        return 2
    try:
        print(table(collect(argv)))
    except CostError as e:
        print(f"costs: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
