# iref: the READY trip moved the bias

Seen: with MLD a full Ic copy (40/2 um on VP), IBP_IF1 stepped down when
READY tripped and recovered slowly, while VP hardly moved; tt, schematic.
That lands on the settling reads of every block, which come after READY.
Seen while the first cut was designed (2026-12-22), in a scratch deck that
was not kept; its figures are not given here.

Cause: when F rises to VDD, MLD leaves saturation; its gate charge changes
(channel now to the drain) and is drawn from VP, whose large gate-capacitance
node recovers through the core's slowest mode.

Fix: MLD at Ic/5 (8/2 um), MDET and R2 rescaled for Ib = 0.5 uA; the trip's
step on IBP_IF1 was then small against the 2 % limit (same scratch deck, not
re-run). Later, the D3/D2 revision removed MLD, MDET and F altogether
(docs/iref.md, iref-supply-dip-rearm.md). In the present cell the startup
bench reads IBP_IF1 3 us after EN, after READY's trip (ready_us = 2.475 us),
and 20 us later: iref_err_pct = 0.0175 % at tt, 1.8 V, schematic, `signoff
sim signoff/wurx.toml startup --corner tt -j 1`.
