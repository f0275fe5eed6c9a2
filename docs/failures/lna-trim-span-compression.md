# lna: the trim reached only +24% above the mid code

Seen (first cut, while it was designed, 2026-12-22; the scratch deck, with an
ideal 5 uA bias at tt 1.8 V, was not kept, so its figures are given as
recorded then and cannot be re-made here): M3 a plain NMOS diode, M2's gate at VDD. I_M3 at codes
0 / 8 / 15 was 79.9 / 119.7 / 154.5 uA (-33% / +29%, as planned), but ITEST
(M1) was 1.057 / 1.493 / 1.855 mA: -29.2% / +24.2%, under the 25% of the
trim_span_up row. ITEST also moved 13% from 1.62 to 1.98 V.

Cause: M3's Vds is its Vgs and rises with the code, while M1's Vds = VDD -
Vgs2 falls with it; at L = 0.15 um gds/Id is about 0.7/V, so the M1/M3 ratio
fell from 13.2 to 12.0 over the codes. The DC resistance of Ls (2.3 ohm,
Q = 10) takes about 1% more. L = 0.18 um halved gds but still gave only
25.0 to 26.3% over process and supply.

Fix: a low-voltage cascode mirror. M3 sits under M4, a copy of M2's finger
whose gate is M2's gate G2; G2 is a bias (2 units into a diode M5 over R5), so
D1 and M3's drain sit at the same V(G2) - Vgs and Vds1 = Vds3 at every code,
corner and supply, and M1 stays at L = 0.15 um. With today's legs (review D4)
the reach is at least 40.0% down and 33.6% up over tt, ss_cold and ff_hot at
1.62, 1.8 and 1.98 V (bench `trim`, 30 runs a corner, docs/lna.md).
