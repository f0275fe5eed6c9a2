# iref: a READY timer fed by the reference's current moves with its start-up

Seen: first D3 attempt, a PMOS copy of the reference (Ic/5, gate VP, lightly
low-passed) charging a MOS gate cap against a PTAT level (Ic into res_high_po),
trip read by an ideal comparison, EN step, schematic. The charge delivered by
the copy, compared with an ideal step of its final current at EN, was
equivalent to starting early without the filter and late with it, by amounts
that changed with corner; and at x_ss_rc_low the delay was shorter at 1.98 V
than at 1.62 V: the kick (Cs, proportional to the ENI step) starts the core
earlier and overshoots more at the higher supply. Seen while the cell was
designed (2026-12-22), in scratch decks that were not kept; their figures are
not given here.

Cause: the reference starts some time after EN and overshoots to several
times its final current for a short while, by amounts that depend on corner
and supply. A current-integrating timer sums that charge; its share of the
window comes on top of res_high_po's spread, which already uses most of the
3/2 ratio of the 2 to 3 us window.

Fix: a ratiometric RC discharge (VDD to 0.65·VDD through res_high_po into an
NMOS gate cap) that starts with ARM and needs the reference only in its
comparator at the trip. Shown by: bench startup, ready_us at every locked and
crossing corner at both supply ends (table in docs/iref.md); at tt ready_us =
2.460 us (1.62 V) and 2.488 us (1.98 V), schematic, `signoff sim
signoff/wurx.toml startup --corner tt -j 1`.
