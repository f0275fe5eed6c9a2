# cmp (and ifamp, envdet): power-down current of hundreds of nA at ff_hot

Seen: the back end in power-down at ff_hot (1.98 V, 85 C), ENB high: a
few hundred nA, most of it in cmp, all of it in the off PMOS of L = 0.15 um
in the logic (ENL inverters, the restoring and output inverters). Seen while the first cut was designed (2026-12-22), in a scratch back-end deck that was not kept; its figures are not given here.

Cause: an off pfet_01v8 at L = 0.15 um leaks tens of nA per um at ff_hot,
at L = 0.3 um some five orders of magnitude less.

Fix: every logic and switch PMOS in the three cells has L = 0.3 um (the
comparator's input pair stays at 0.15 um: its tail, L = 1 um, is off).
The whole receiver's power-down current is now 0.20 uA at ff_hot, 85 C
(row powerdown, bench pdown, README's CI run).
