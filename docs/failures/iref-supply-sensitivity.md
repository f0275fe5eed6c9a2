# iref: core and IBN_LNA moved with the supply

Seen: first full cut, no cascodes. At tt from 1.62 to 1.98 V, schematic: the
core current (V(NR)) and IBP_IF1 rose by a few percent, IBN_LNA by much
more. Seen while the first cut was designed (2026-12-22), in a scratch deck
that was not kept; its figures are not given here.

Cause: M2 (L = 1 um) sees Vds = VDD - Vsg(M4) - I·R, swinging with VDD in weak
inversion (DIBL); IBN_LNA's drain follows VDD through the lna's PMOS diode.
A PMOS cascode on M3 made it worse (scratch deck, not kept), since M4 is a
diode.

Fix: NMOS cascodes MC2 on M2 and MC5 on IBN_LNA, gate VBN from Ic/5 into a
0.42/8 um diode. IBP_IF1 now 9.975 uA at 1.62 V and 10.061 uA at 1.98 V
(+0.86 %), tt, schematic, `signoff sim signoff/wurx.toml startup --corner tt
-j 1` (iref_ua). IBN_LNA over the supply is not read by a committed bench and
is not given.
