"""Plot of bench lna_sweep: the LNA's S11 and noise figure against frequency.

Reads, from each corner's run folder of one `signoff sim` run of bench
lna_sweep (signoff/notes/wurx-notes.toml, `make notes`), the two ngspice
wrdata files that benches/lna_sweep.sp writes:
  lna_sweep_s11.dat  header "frequency s11_db", then frequency (Hz), S11 (dB)
  lna_sweep_nf.dat   header "frequency nf_db",  then frequency (Hz), NF (dB)
and draws one line a corner, the 2.4-2.5 GHz band shaded and the limits
(S11 -8 dB, stretch -10 dB; NF 6 dB). The title names the bench, whether the
lna and mixer were extracted (read from the run's cells.spice) and the run's
date (the data files' time).

A missing corner folder, a missing or garbled data file, or corners on
different frequency points make the script exit non-zero; nothing is drawn.

Usage: python3 -m wurx.plot_lna SPEC_FOLDER OUT.png [CORNER,CORNER,...]
  SPEC_FOLDER  e.g. build/notes/lna_sweep/spec/lna_sweep (one folder a corner)
  CORNER list  default tt,ss_hot,ss_cold,ff_hot
"""
import datetime
import math
import sys
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot")
FILES = {"s11": ("lna_sweep_s11.dat", "s11_db"), "nf": ("lna_sweep_nf.dat", "nf_db")}
BAND = (2.4e9, 2.5e9)
S11_MAX, S11_STRETCH, NF_MAX = -8.0, -10.0, 6.0


class DataError(Exception):
    pass


def read_wrdata(path: Path, name: str):
    """Frequency (Hz) and values of one wrdata file with its vector-name header."""
    if not path.is_file():
        raise DataError(f"{path}: missing")
    lines = [ln.split() for ln in path.read_text().splitlines() if ln.strip()]
    if not lines or lines[0] != ["frequency", name]:
        raise DataError(f"{path}: header is not 'frequency {name}'")
    freq, val = [], []
    for i, cols in enumerate(lines[1:], start=2):
        if len(cols) != 2:
            raise DataError(f"{path}: line {i} has {len(cols)} columns, expected 2")
        try:
            f, v = float(cols[0]), float(cols[1])
        except ValueError:
            raise DataError(f"{path}: line {i} is not two numbers") from None
        if not (math.isfinite(f) and math.isfinite(v)):
            raise DataError(f"{path}: line {i} holds a non-finite value")
        freq.append(f)
        val.append(v)
    if len(freq) < 2:
        raise DataError(f"{path}: fewer than two points")
    if any(b <= a for a, b in zip(freq, freq[1:])):
        raise DataError(f"{path}: frequency does not rise")
    if freq[0] > BAND[0] or freq[-1] < BAND[1]:
        raise DataError(f"{path}: {freq[0]:.4g} to {freq[-1]:.4g} Hz does not span 2.4-2.5 GHz")
    return freq, val


def netlist_kind(run: Path) -> str:
    """'extracted' when signoff put the extracted lna and mixer in the run, else 'schematic'."""
    cells = run / "cells.spice"
    if not cells.is_file():
        raise DataError(f"{cells}: missing")
    text = cells.read_text()
    ext = [c for c in ("lna", "mixer") if f"* {c}, extracted" in text]
    return "extracted" if len(ext) == 2 else "schematic" if not ext else "mixed"


def load(folder: Path, corners):
    data, kinds, times = {}, set(), []
    for c in corners:
        run = folder / c
        if not run.is_dir():
            raise DataError(f"{run}: no run folder for corner {c}")
        kinds.add(netlist_kind(run))
        d = {}
        for key, (fname, vname) in FILES.items():
            d[key] = read_wrdata(run / fname, vname)
            times.append((run / fname).stat().st_mtime)
        data[c] = d
    grids = {tuple(d[k][0]) for d in data.values() for k in d}
    if len(grids) != 1:
        raise DataError(f"{folder}: the corners' files are not on the same frequency points")
    if len(kinds) != 1 or "mixed" in kinds:
        raise DataError(f"{folder}: corners differ in netlist (lna/mixer {sorted(kinds)})")
    day = datetime.datetime.fromtimestamp(max(times), datetime.timezone.utc).date().isoformat()
    return data, kinds.pop(), day


def plot(data, kind, day, out: Path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(1, 2, figsize=(10, 5))
    for c, d in data.items():
        f, s = d["s11"]
        ax[0].plot([x / 1e9 for x in f], s, label=c)
        f, n = d["nf"]
        ax[1].plot([x / 1e9 for x in f], n, label=c)
    for a in ax:
        a.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.85", zorder=0)
        a.set_xlabel("frequency (GHz); 2.4-2.5 GHz shaded")
        a.grid(True, lw=0.4)
    ax[0].axhline(S11_MAX, color="tab:red", ls="--", lw=1, label="limit -8 dB")
    ax[0].axhline(S11_STRETCH, color="tab:red", ls=":", lw=1, label="stretch -10 dB")
    ax[0].set_ylabel("S11 (dB)")
    ax[0].set_title("input match, 50 ohm")
    ax[1].axhline(NF_MAX, color="tab:red", ls="--", lw=1, label="limit 6 dB")
    ax[1].set_ylabel("NF (dB, 290 K)")
    ax[1].set_ylim(0, max(NF_MAX + 1, max(max(d["nf"][1]) for d in data.values()) + 0.5))
    ax[1].set_title("noise figure, .noise, LO static (estimate)")
    ax[0].legend(fontsize=7, loc="lower left")
    ax[1].legend(fontsize=7, loc="lower left")
    fig.suptitle(f"wurx LNA, bench lna_sweep (signoff/notes/wurx-notes.toml), "
                 f"lna and mixer {kind}, run {day}", fontsize=10)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    # a 64-colour palette keeps the PNG small (about 40 kB)
    import io

    from PIL import Image

    buf = io.BytesIO()
    fig.savefig(buf, dpi=80, format="png")
    plt.close(fig)
    buf.seek(0)
    Image.open(buf).convert("RGB").quantize(colors=64).save(out, optimize=True)


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    corners = tuple(argv[3].split(",")) if len(argv) == 4 else CORNERS
    try:
        data, kind, day = load(Path(argv[1]), corners)
    except DataError as e:
        print(f"plot_lna: {e}", file=sys.stderr)
        return 1
    plot(data, kind, day, Path(argv[2]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
