"""Two-port stability of the LNA (post script of bench lnastab; product code).

Reads the S-matrix that benches/lnastab.sp writes (lnastab.txt in
$SIGNOFF_DIR: frequency, then the real and imaginary parts of S11, S21, S12
and S22) and prints the least Edwards-Sinsky factor over the band:

    mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|),  D = S11 S22 - S12 S21

mu > 1 is necessary and sufficient for unconditional stability of a two-port
(one figure, no second condition as Rollet's K needs). The network is held
in scikit-rf. A missing file, a garbled line or a non-finite value fails
(exit 1), never a pass.
"""

from __future__ import annotations

import math
import os
import sys
from pathlib import Path

import numpy as np
import skrf


class StabilityError(RuntimeError):
    """The S-parameters cannot be read or judged."""


def read_network(path: Path) -> skrf.Network:
    """The two-port from lnastab.txt (header line of names, then 9 columns)."""
    if not path.is_file():
        raise StabilityError(f"{path}: no S-parameter file")
    rows = []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        t = line.split()
        if not t:
            continue
        try:
            vals = [float(x) for x in t]
        except ValueError:
            if n == 1:  # the vector names
                continue
            raise StabilityError(f"{path}:{n}: garbled line {line!r}") from None
        if len(vals) != 9:
            raise StabilityError(f"{path}:{n}: {len(vals)} columns, not 9")
        if not all(math.isfinite(v) for v in vals):
            raise StabilityError(f"{path}:{n}: non-finite value")
        rows.append(vals)
    if len(rows) < 2:
        raise StabilityError(f"{path}: fewer than two frequencies")
    a = np.array(rows)
    f = a[:, 0]
    if np.any(np.diff(f) <= 0):
        raise StabilityError(f"{path}: frequencies do not rise")
    s = np.empty((len(f), 2, 2), dtype=complex)
    s[:, 0, 0] = a[:, 1] + 1j * a[:, 2]
    s[:, 1, 0] = a[:, 3] + 1j * a[:, 4]
    s[:, 0, 1] = a[:, 5] + 1j * a[:, 6]
    s[:, 1, 1] = a[:, 7] + 1j * a[:, 8]
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s, z0=50)


def mu(net: skrf.Network) -> np.ndarray:
    """Edwards-Sinsky mu at each frequency (port 1 as the input)."""
    s11, s12 = net.s[:, 0, 0], net.s[:, 0, 1]
    s21, s22 = net.s[:, 1, 0], net.s[:, 1, 1]
    d = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - d * np.conj(s11)) + np.abs(s12 * s21))


def least(net: skrf.Network) -> tuple:
    """(least mu, its frequency in Hz) over the network's band."""
    m = mu(net)
    if not np.all(np.isfinite(m)):
        raise StabilityError("mu is not finite at some frequency")
    k = int(np.argmin(m))
    return float(m[k]), float(net.f[k])


def main() -> int:
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        m, f = least(read_network(work / "lnastab.txt"))
    except StabilityError as e:
        print(f"stability: {e}", file=sys.stderr)
        return 1
    print(f"mu_min = {m:.4g}")
    print(f"mu_min_ghz = {f / 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
