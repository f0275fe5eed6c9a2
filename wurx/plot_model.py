"""The datasheet's model curves, from the model bench's run folders.

    python3 -m wurx.plot_model MODEL_OUT CONV_OUT OUT_DIR LABEL

MODEL_OUT: a signoff output folder holding runs of bench `model`, each with
its model_blocks.json (the parameters the bench took at that corner).
CONV_OUT: a folder of bench `conv` runs at several pin_dbm (the transistor
points). Writes OUT_DIR/model_gain.png (conversion gain against input level:
the model at each corner, the transistors' points) and OUT_DIR/model_rates.png
(miss and false-wake rates against level, the model at each corner). LABEL
names the runs in the titles. A missing or garbled input exits non-zero.
"""

from __future__ import annotations

import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from wurx import model  # noqa: E402

ORDER = ("tt", "ss_cold", "ss_hot", "ff_hot")


def load_blocks(root: Path) -> dict:
    """{corner: Blocks} from every model_blocks.json under root."""
    out = {}
    for p in sorted(root.rglob("model_blocks.json")):
        d = json.loads(p.read_text())
        corner = d.get("corner") or p.parent.name
        out[corner] = (model.Blocks.from_dict(d), d["chain_gain_db"])
    if not out:
        raise SystemExit(f"no model_blocks.json under {root}")
    return out


_GAIN = re.compile(r"^\s*gain_db\s*=\s*(\S+)")


def conv_points(root: Path) -> list:
    """[(pin_dbm, gain_db)] from conv runs: each run's folder is named
    CORNER_pin_dbm_LEVEL by signoff sim --at, its run.log gives gain_db."""
    pts = []
    for log in sorted(root.rglob("run.log")):
        m = re.search(r"_pin_dbm_(-?[0-9.]+)$", log.parent.name)
        g = [x for x in map(_GAIN.match, log.read_text().splitlines()) if x]
        if not m:
            continue
        if len(g) != 1:
            raise SystemExit(f"{log}: {len(g)} gain_db lines")
        pts.append((float(m.group(1)), float(g[0].group(1))))
    if not pts:
        raise SystemExit(f"no conv run with pin_dbm and gain_db under {root}")
    return sorted(pts)


def main(argv: list) -> int:
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    mroot, croot, out, label = Path(argv[0]), Path(argv[1]), Path(argv[2]), argv[3]
    blocks = load_blocks(mroot)
    pts = conv_points(croot)
    corners = [c for c in ORDER if c in blocks] + [c for c in blocks if c not in ORDER]
    levels = [-90 + 0.5 * i for i in range(141)]

    fig, ax = plt.subplots(figsize=(8, 4), dpi=100)
    for c in corners:
        b, _ = blocks[c]
        ax.plot(levels, [model.conversion_gain_db(p, b) for p in levels], label=f"model, {c}")
    ax.plot([p for p, _ in pts], [g for _, g in pts], "ko", label="transistors (conv), tt")
    ax.axhline(30, color="r", ls="--", lw=0.8, label="limit 30 dB (small signal)")
    ax.set_xlabel("tone at the pin (dBm)")
    ax.set_ylabel("conversion gain, pin to IFO (dB)")
    ax.set_title(f"Conversion gain against level: {label}", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "model_gain.png")

    fig, ax = plt.subplots(figsize=(8, 4), dpi=100)
    lv = [-80 + 0.2 * i for i in range(201)]
    for c in corners:
        b, _ = blocks[c]
        pm, pf = zip(*(model.rates(p, b) for p in lv))
        line, = ax.semilogy(lv, [max(x, 1e-12) for x in pm], label=f"miss, {c}")
        ax.semilogy(lv, [max(x, 1e-12) for x in pf], ls="--", color=line.get_color(),
                    label=f"false wake, {c}")
    ax.axhline(1e-3, color="k", lw=0.8)
    ax.axvline(-65, color="r", ls=":", lw=0.8, label="stretch -65 dBm")
    ax.set_ylim(1e-12, 2)
    ax.set_xlabel("tone at the pin (dBm)")
    ax.set_ylabel("rate per bit, 250 kb/s (under 1e-12 drawn at 1e-12)", fontsize=8)
    ax.set_title(f"Model miss and false-wake rates (3-sigma slicer offset, trimmed part): {label}",
                 fontsize=9)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(out / "model_rates.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
