# iref: READY after a supply dip comes too early or too late (D2, fixed in attempt 2)

Seen: bench supply (benches/supply.sp, whole receiver, EN tied high, VDD
dipped to 1.0 V for 1 us with 100 ns edges), schematic, signoff sim with a
dev configuration adding the bench, 2026-12-22: ready_dip_us 1.149 (tt),
0.456 (ss_cold), 3.086 (ss_hot), 1.615 (ff_hot), 0.621 (x_ss_cold_hv), 2.325
(x_ff_hot_lv), no second READY edge (x_ss_rc_low), 1.992 (x_ff_rc_high),
against 2 to 3 us. On the 300 ns power-up ramp READY rose 0.41 us after the
1.62 V crossing at x_ss_rc_low (2.13 to 2.99 us elsewhere). FLAG stayed low
throughout (flag_edges 0 at every corner).

Cause (tt, internal nodes read from the same deck with more probes): during
the dip F rises and VC is precharged to 1.0 V, as meant. On the return edge
(0.8 V in 100 ns) the rise-hold H reaches only about 0.3 to 0.5 V (0.2 pF into
1 Mohm and its own parasitics), under the NOR's NMOS threshold, and the ENI
edge (EN is tied to VDD) re-kicks Q, which masks F: ARM rises with VDD near
1.4 V and the timer starts from VC well below the final VDD (early), or, at
ss_hot, waits on F after Q (late).

Not fixed. Directions: hold ARM low for a fixed RC time after F and H are
both low (not masked by Q), so that the ratiometric start always sees the
settled VDD; or make F immune to the start-up overshoot (a trip level not
proportional to Ib) so that Q's mask can go.

## Attempt 2: fixed

Cause confirmed while building the fix (scratch decks of the cell alone,
build/dev/, not committed): besides the weak H and the re-kicked Q, the
timer's comparator reads "tripped" below about 1.3 to 1.5 V with VC at VDD
(docs/failures/iref-ready-comparator-low-supply.md), so any release at a low
supply raises READY at once; likely the x_ss_rc_low ramp figure of attempt 1
(not re-run on attempt 1's cell).

Fix (docs/iref.md, "Supply-good"): F, H, Q and their devices removed. A
supply-good detector that does not use the core (MD on a divider tap against
a 2 Mohm load, rising trip 1.26 to 1.52 V, 10 % hysteresis); the timer's
release waits also for its comparator to read VC above KT; and a settle
filter holds the precharge for tf (0.11 to 0.18 us, from a fixed start at VSS)
after both, on EN steps too; Rt shortened from 2500 to 2360 um to centre
tf + t.

Runs (schematic, signoff sim, 2026-12-22): supply at the four locked corners
and the four crossings: flag_edges 0, ready_ramp_us 2.093 to 2.859, ready_dip_us
2.105 to 2.886; startup at both supply ends: ready_us 2.083 to 2.919,
iref_err_pct at most 0.022; pdown ff_hot 0.202 uA. Figures per corner in
docs/iref.md.
