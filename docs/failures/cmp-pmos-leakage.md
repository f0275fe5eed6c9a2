# cmp (and ifamp, envdet): 358 nA power-down current at ff_hot

Seen: back end dev deck, ff_hot (1.98 V, 85 C), ENB high: 358 nA, of which
cmp 200 nA and 53 nA in each of the other three cells, schematic,
2026-12-22. Device currents: every off PMOS of L = 0.15 um in the logic
(ENL inverters, the restoring and output inverters) 52 to 95 nA.

Cause: pfet_01v8 at L = 0.15 um leaks 52 nA per um off at ff_hot; at
L = 0.3 um 0.3 pA per um (scratch leakage deck). NMOS at 0.15 um leak 44 pA
per um.

Fix: every logic and switch PMOS in the three cells has L = 0.3 um (the
comparator's input pair stays at 0.15 um: its tail, L = 1 um, is off).
Power-down current of the back end now 1.2 nA at ff_hot.
