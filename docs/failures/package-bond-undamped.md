# The package's bonds rang undamped and stopped a receiver run

**Seen.** The clean-clone CI run of 327cc12's successor (a0afedb), 2026-12-23:
bench rx, mismatch sample 4 at tt, stopped at 0.747 us with "timestep too
small ... trouble with node xdut.xpkg.rf_m" (the node between RFIN's bond
inductance and its 0.2 ohm), so row wake_mismatch had no value. The same
deck cut to 1 us stops at the same time on its own.

**Cause.** Each bond was a lossless 1 nH with 0.2 ohm in series. With the
RFIN pad's 150 fF it is a 13 GHz resonance of Q about 400 on the die side,
which the LO's edges, coupled through the die, kept ringing; in that sample
the simulator's step collapsed on it. A real bond's loss rises with
frequency (skin effect, radiation), which a frequency-flat 0.2 ohm leaves
out.

**Fix.** 1 kohm across each bond's inductance in cells/package.spice: 0.24
ohm in series at 2.45 GHz ((wL)^2/Rp), a Q of about 12 at 13 GHz. The deck
of sample 4 cut to 1 us then runs through (94 258 time points, no error).

**Later (review F3).** The 1 kohm was 8 to 80 times more loss than a gold
bond has where the LNA's stability is judged, and it held that row. It is
replaced by the bonds' skin-effect loss, a ladder fitted to the wire
(docs/failures/package-bond-loss.md); bench conv at tt at 5 ps gives the
same gain and the same pad spectrum with it, and no step error. The rx
mismatch sample where the ringing was seen was not rerun with the ladder.
