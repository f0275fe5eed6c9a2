"""Merge the parallel fingers of an extracted netlist (product tooling).

Magic extracts every finger of a multi-finger transistor as its own device:
the drawn lna has about 290 of them where its schematic has about 40, and a
transient of the whole receiver runs three times slower for it. Fingers in
parallel (same model, gate, bulk, length, and the same pair of source/drain
nets) are one transistor: this writes them as one device with the summed
width, nf = the number of fingers, and the summed junction areas and
perimeters, as netgen merges them for LVS. A device whose four terminals are
one net (a drawn dummy) carries no current and is left out, as LVS leaves it
out. Capacitors, resistors and MIM lines pass through unchanged, so every
extracted capacitance stays.

    python3 layout/merge.py build/extracted/lna.spice build/extracted/lna.merged.spice

A line it cannot read (a transistor without w, l or its four nets, a value
that is not a number) fails, exit 1.
"""

from __future__ import annotations

import sys
from pathlib import Path


class MergeError(RuntimeError):
    """The netlist cannot be merged faithfully."""


def _num(v: str, line: str) -> float:
    try:
        return float(v)
    except ValueError:
        raise MergeError(f"not a number {v!r} in: {line}") from None


def merge(text: str) -> str:
    out, groups, order = [], {}, []
    body_at = None
    for line in text.splitlines():
        t = line.split()
        is_mos = len(t) >= 6 and t[0][:1] in "Xx" and "fet" in t[5]
        if not is_mos:
            if line.lower().startswith(".ends") and body_at is None:
                body_at = len(out)
            out.append(line)
            continue
        d, g, s, b, model = t[1:6]
        p = {}
        for kv in t[6:]:
            if "=" not in kv:
                raise MergeError(f"unreadable parameter {kv!r} in: {line}")
            k, v = kv.split("=", 1)
            p[k.lower()] = _num(v, line)
        for k in ("w", "l"):
            if k not in p:
                raise MergeError(f"no {k} in: {line}")
        if d == g == s == b:
            continue  # a dummy: all terminals on one net
        if s < d:  # one orientation for the pair; its areas follow it
            d, s = s, d
            p["ad"], p["as"] = p.get("as", 0.0), p.get("ad", 0.0)
            p["pd"], p["ps"] = p.get("ps", 0.0), p.get("pd", 0.0)
        key = (model, d, g, s, b, p["l"])
        if key not in groups:
            groups[key] = {"w": 0.0, "nf": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
        acc = groups[key]
        acc["w"] += p["w"]
        acc["nf"] += int(p.get("nf", 1))
        for k in ("ad", "as", "pd", "ps"):
            acc[k] += p.get(k, 0.0)
    if body_at is None:
        raise MergeError("no .ends line")
    devs = []
    for n, key in enumerate(order):
        model, d, g, s, b, l = key
        a = groups[key]
        devs.append(
            f"XM{n} {d} {g} {s} {b} {model} w={a['w']:.6g} l={l:.6g} nf={a['nf']}"
            f" ad={a['ad']:.6g} as={a['as']:.6g} pd={a['pd']:.6g} ps={a['ps']:.6g}"
        )
    return "\n".join(out[:body_at] + devs + out[body_at:]) + "\n"


def main(argv: list) -> int:
    if len(argv) != 2:
        print("usage: python3 layout/merge.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    try:
        src = Path(argv[0])
        if not src.is_file():
            raise MergeError(f"{src}: no extracted netlist")
        Path(argv[1]).write_text(merge(src.read_text()))
    except MergeError as e:
        print(f"merge: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
