# The trim's upward margin thinned with the package

Seen: `make trim300 J=2` (2026-12-24, the lna extracted as redrawn for
issues 11 and 16, the package in the trim deck, iref schematic): the ss_cold
lot at 1.62 V reached -23.88 % untrimmed at its slowest part, and the reach
above it passed that part by 3.72 points of the mid-code current, under the
5 points review D4 asks for (7.1 points in the lot of 2026-12-22, before the
package, schematic). The ff_hot lot at 1.98 V kept 13.84 points downward.
The LNA's current at code 8 and tt had fallen from 1.525 mA (bench lna,
extracted, before the package) to 1.503 mA (bench lna, issue 16), so the mid
code no longer sat above the target as the trim was designed; the lots'
means moved by -1.3 (ss_cold) and -2.1 points (ff_hot). Which part of the
issue 11 change (package, redrawn cell, switches at L = 0.3) moved it was
not isolated.

Misread on the way: docs/crossings.md had recorded the trim bench's
untrimmed_pct (a magnitude) under "signed untrimmed" with a + sign, so the
crossings looked all positive (+5.4 to +26.3 %) and pending row
trim-centring-package asked for the mid code to go down. The signed figure
(untrimmed_signed_pct) of the same runs is -20.9 to -5.6 % at x_ss_cold_hv
and -19.7 to -3.2 % at x_ff_rc_high: the spread is still two-sided, and
lowering the mid code would have pushed the slow tail out of span.

Fix: iref's IBN_LNA output, XMO5, 168 -> 176 um (cells/iref.spice): the
LNA's trim unit Iu from 10 to about 10.5 uA, so every unit (the diode, the
legs, G2's leg) scales alike and the mid code sits about 5 % above the
target at tt. Chosen over the fixed leg (22 -> 24 units, which would do as
well by an estimate from the lots' readings, about 8.4 / 8.6 points, but needs
the drawn array redrawn and narrows the reach's ratio I(15)/I(0) from 52/22
to 54/24) and over M3 (one finger less is +12 %, too coarse). The trimmed
current, 1.5 mA, does not move. Figures in docs/lna.md (Trim, issue 17).
