# iref: 0.24 uA power-down leakage from two short PMOS

Seen: EN low at ff_hot (85 C, 1.98 V), iref VDD current 0.244 uA, near the
0.3 uA allowance (scratch build/dev/iref/pd.cir, 2026-12-22, schematic).
Device currents (op, scratch pd2.cir): the ENI driver PMOS (4/0.15 um, off in
power-down) 147 nA and the READY driver PMOS (2/0.15 um) 97 nA.

Cause: pfet_01v8 at L = 0.15 um leaks 57 nA/um off at ff_hot; at L = 0.35 um
0.09 pA/um (scratch lk.cir). The same would have leaked into VC (MPRE) and VP
(MPD1) when active, moving the timer and the bias.

Fix: every PMOS in iref has L >= 0.35 um (widths raised for drive). Power-down
current now 0.74 nA at ff_hot.
