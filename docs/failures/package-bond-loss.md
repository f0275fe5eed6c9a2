# The package's bond loss was 8 to 80 times too large where stability is judged

**Seen.** Review F3 (2026-12-23): the LNA's stability row read mu_min 1.026
to 1.030 (bench `lnastab`, four corners, extracted lna) with the package's
1 kohm across each bond's inductance, and 1.005 to 1.008 with the bonds
lossless. The 1 kohm had been put there to stop a 13 GHz ringing of RFIN's
pad in a receiver transient (docs/failures/package-bond-undamped.md).

**Cause.** A resistor across an inductor is a loss that rises as f^2 (series
R = (wL)^2/Rp while wL << Rp): right at 2.45 GHz (0.24 ohm) but 2.8 ohm at
8.4 GHz and about 60 ohm at 40 GHz, a Q of 19 at 8.4 GHz, 12 at 13 GHz and
4 at 40 GHz. A 25 um gold bond's loss is skin effect and rises as sqrt(f):
0.39 ohm at 8.4 GHz and 0.82 ohm at 40 GHz with the QFN lead (Q 136 and 306;
`python3 -m wurx.bond cells/package.spice`). The stability row was held by a
damping the package does not have, exactly in the band where mu is lowest.

**Fix.** Each bond is its external inductance in series with `bondloss`
(cells/package.spice): a three-section R-L ladder fitted from 1 to 40 GHz to
the exact round-wire impedance of 1 mm of 25 um gold plus the lead, within
1.25 % (docs/package.md), ideal parts (the package is outside the IP), time
constants 155, 27 and 8 ps. With it and the LNA as it was, bench
`lnastab` read 1.006 / 1.009 / 1.006 / 1.007 (tt / ss_cold / ss_hot /
ff_hot, extracted lna, 2026-12-23): the LNA itself needed damping
(docs/failures/lna-tank-return-undamped.md).

**Check of the transient.** The 1 kohm had also damped the pad's ringing.
Bench `conv` at tt on a copy with `.tran 5p 0.4u 0 5p` (2026-12-23, lna and
mixer extracted, the LNA as it was): 60.11 dB with the old package and
60.18 dB with the ladder (61.26 dB with the LNA as redrawn), the same
92,125 time points, no "timestep too small" in any; the RFIN pad's and the
die supply's spectra over the gain window agree within 5 % in every band
from 2.3 to 40 GHz (docs/package.md). The receiver's own runs (rx,
rx_offset, their mismatch samples) were not run with the ladder.
