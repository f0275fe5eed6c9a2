"""Plot of one rx run: the tone's keying at the pin, DET, THR and FLAG.

Reads rx_wave.txt (ngspice wrdata: time and value pairs for v(key),
v(xdut.det), v(xdut.thr), v(flag)) from a run folder and writes a small PNG.
Usage: python3 -m wurx.plot_rx RUN_FOLDER OUT.png
"""
import sys
from pathlib import Path

import numpy as np


def load(path: Path):
    d = np.loadtxt(path)
    if d.ndim != 2 or d.shape[1] != 8:
        raise SystemExit(f"{path}: expected 8 columns of wrdata, found {d.shape}")
    t = d[:, 0] * 1e6
    return t, d[:, 1], d[:, 3], d[:, 5], d[:, 7]


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t, key, det, thr, flag = load(Path(argv[1]) / "rx_wave.txt")
    fig, ax = plt.subplots(3, 1, figsize=(7, 5), sharex=True)
    ax[0].plot(t, key, color="tab:gray")
    ax[0].set_ylabel("tone on")
    ax[1].plot(t, det, label="DET")
    ax[1].plot(t, thr, label="THR")
    ax[1].set_ylabel("V")
    ax[1].legend(loc="upper left")
    ax[2].plot(t, flag, color="tab:red")
    ax[2].set_ylabel("FLAG (V)")
    ax[2].set_xlabel("time (us); EN rises at 0.1 us")
    fig.suptitle("wurx, bench rx at tt, lna and mixer extracted: -45 dBm keyed 300 ns on / off")
    fig.tight_layout()
    fig.savefig(argv[2], dpi=80)


if __name__ == "__main__":
    main(sys.argv)
