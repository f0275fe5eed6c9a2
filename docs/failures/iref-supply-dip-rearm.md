# iref: READY after a supply dip comes too early or too late (D2, fixed in attempt 2)

Seen: bench supply (benches/supply.sp, whole receiver, EN tied high, VDD
dipped to 1.0 V for 1 us with 100 ns edges), schematic, on attempt 1's cell
with a dev configuration adding the bench, 2026-12-22: after the dip READY
came before 2 us at most corners, after 3 us at ss_hot, and not at all at
x_ss_rc_low; on the 300 ns power-up ramp READY came too early at x_ss_rc_low
only. FLAG stayed low throughout (flag_edges 0 at every corner). Attempt 1's
cell was not committed, so these figures cannot be re-made and are not given
here.

Cause (tt, internal nodes read from the same run with more probes): during
the dip F rises and VC is precharged to the dipped supply, as meant. On the
return edge (0.8 V in 100 ns) the rise-hold H (0.2 pF into 1 Mohm and its own
parasitics) stays under the NOR's NMOS threshold, and the ENI edge (EN is
tied to VDD) re-kicks Q, which masks F: ARM rises before VDD has settled and
the timer starts from VC well below the final VDD (early), or, at ss_hot,
waits on F after Q (late).

Not fixed in attempt 1. Directions: hold ARM low for a fixed RC time after F
and H are both low (not masked by Q), so that the ratiometric start always
sees the settled VDD; or make F immune to the start-up overshoot (a trip
level not proportional to Ib) so that Q's mask can go.

## Attempt 2: fixed

Cause confirmed while building the fix (scratch decks of the cell alone, not
kept): besides the weak H and the re-kicked Q, the timer's comparator reads
"tripped" at a low supply with VC at VDD
(docs/failures/iref-ready-comparator-low-supply.md), so any release at a low
supply raises READY at once; likely the x_ss_rc_low ramp case of attempt 1
(not re-run on attempt 1's cell).

Fix (docs/iref.md, "Supply-good"): F, H, Q and their devices removed. A
supply-good detector that does not use the core (MD on a divider tap against
a 2 Mohm load, 10 % hysteresis); the timer's release waits also for its
comparator to read VC above KT; and a settle filter holds the precharge for
a time tf (from a fixed start at VSS) after both, on EN steps too; Rt
shortened from 2500 to 2360 um to centre tf + t.

Runs: figures per corner (supply and startup at the four locked corners and
the four crossings, pdown ff_hot) are in docs/iref.md. Re-run for this note,
schematic: `signoff sim signoff/wurx.toml supply --corner tt -j 1`:
flag_edges 0, ready_ramp_us 2.469, ready_dip_us 2.487; `signoff sim
signoff/wurx.toml startup --corner tt -j 1`: ready_us 2.460 (1.62 V) and
2.488 (1.98 V), iref_err_pct at most 0.0194; `signoff sim signoff/wurx.toml
pdown --corner ff_hot -j 1`: idd_ua 0.202 uA.
