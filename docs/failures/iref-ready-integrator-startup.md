# iref: a READY timer fed by the reference's current moves with its start-up

Seen: first D3 attempt, a PMOS copy of the reference (Ic/5, gate VP, lightly
low-passed) charging a MOS gate cap against a PTAT level (Ic into res_high_po),
trip read by an ideal comparison. EN step, schematic, scratch decks under
build/dev/iref/ (os*.cir, tp*.cir, 2026-12-22; not committed, not re-made):
the charge delivered by the copy, compared with an ideal step of its final
current at EN, is equivalent to starting 0.13 us (ss_hot) to 0.63 us
(ss_cold) early without the filter, and 0.15 to 0.34 us late with it; and the
same deck gave 1.83 us at x_ss_rc_low with 1.62 V against 1.51 us at 1.98 V
(tp c2 runs): the kick (Cs, proportional to the ENI step) starts the core
earlier and overshoots more at the higher supply.

Cause: the reference starts 0.2 to 0.4 us after EN and overshoots to 2 to 4
times its final current for a few hundred ns, by amounts that depend on
corner and supply. A current-integrating timer sums that charge; its window
share (about +-0.2 us) comes on top of res_high_po's spread (1.38), which
already uses most of the 1.5 ratio of 2 to 3 us.

Fix: a ratiometric RC discharge (VDD to 0.65·VDD through res_high_po into an
NMOS gate cap) that starts with ARM and needs the reference only in its
comparator at the trip: 2.09 to 2.90 us at every locked and crossing corner
at both supply ends (startup bench, docs/iref.md).
