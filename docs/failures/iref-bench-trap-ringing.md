# startup bench: trapezoidal ringing in the measured current

Seen: in case (b) at tt, the IBP_IF1 current read at different times after
the EN step wandered by a fraction of a percent while VP held steady: a
visible share of the 2 % limit on iref_err_pct. Seen while the first cut was
designed (2026-12-22), in a scratch deck that was not kept; its figures are
not given here.

Cause: ngspice's trapezoidal rule rings in capacitor currents when the step
grows, and the ammeter sits in series with the load diode's capacitances.

Fix: the bench runs with method=gear. A smaller max step alone did not remove
it. With gear: iref_err_pct = 0.0175 % at tt, 1.8 V (0.0154 % at 1.62 V, 0.0194 % at
1.98 V), schematic, `signoff sim signoff/wurx.toml startup --corner tt -j 1`.
