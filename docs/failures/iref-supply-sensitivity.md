# iref: core and IBN_LNA moved 3 % and 9 % with the supply

Seen: first full cut, no cascodes. At tt from 1.62 to 1.98 V (scratch
build/dev/iref/t2.cir, 2026-12-22, schematic): core current (V(NR)) +3.2 %,
IBP_IF1 +3.7 %, IBN_LNA +9.3 %.

Cause: M2 (L = 1 um) sees Vds = VDD - Vsg(M4) - I·R, swinging with VDD in weak
inversion (DIBL); IBN_LNA's drain follows VDD through the lna's PMOS diode.
A PMOS cascode on M3 made it worse (1.2 % against 0.4 %, scratch core.cir),
since M4 is a diode.

Fix: NMOS cascodes MC2 on M2 and MC5 on IBN_LNA, gate VBN from Ic/5 into a
0.42/8 um diode. Now IBP +0.85 %, IBN +0.9 % over the supply range.
