# iref: power-down leakage from two short PMOS

Seen: EN low at ff_hot (85 C, 1.98 V), iref's VDD current sat close to its
power-down allowance; nearly all of it went through two PMOS at L = 0.15 um
that are off in power-down: the ENI driver PMOS (4/0.15 um) and the READY
driver PMOS (2/0.15 um). Seen while the first cut was designed (2026-12-22),
in scratch decks that were not kept; their figures are not given here.

Cause: pfet_01v8 at L = 0.15 um leaks orders of magnitude more off-current at
ff_hot than at L = 0.35 um. The same would have leaked into VC (MPRE) and VP
(MPD1) when active, moving the timer and the bias.

Fix: every PMOS in iref has L >= 0.35 um (widths raised for drive). Whole
receiver in power-down (EN low, code 15): idd_ua = 0.202 uA at ff_hot against
1 uA, schematic, `signoff sim signoff/wurx.toml pdown --corner ff_hot -j 1`.
iref's own share is not split out by a committed bench.
