# lna: the output tank left 2.45 GHz at the MIM corners

Seen (first cut, while it was designed, 2026-12-22; the scratch deck, with an
ideal 5 uA bias, was not kept, so its figures cannot be re-made here and are
given as recorded then): tank = Lout 4.3 nH with a 0.87 pF MIM Ctank and the mixer as the
only load. Gain pin to OUT at 2.45 GHz 27.2 dB at tt, 23.6 dB at ss_hot; the
gain peak moved to 2.333 GHz at ss (cap high) and 2.603 GHz at ff (cap low),
costing 2.6 to 3.0 dB at 2.45 GHz.

Cause: the MIM capacitance moves +-11% at the cap corners and is most of the
tank capacitance, so the tank moves +-6%, about one half-bandwidth at the
tank's loaded Q of 8.6 (Q = 10 coil and the light mixer load).

Fix: a damping leg at OUT, 1 kohm res_high_po in series with 3 pF MIM (no DC
path, so ITEST still carries M1's current alone): loaded Q near 5. Gain pin
to OUT at 2.45 GHz with the leg, bench `lna_op` (make notes, schematic): 23.5
dB at tt, 21.9 to 22.3 dB at the other corners (about the +22 dB of the
plan).

**Later.** Issue 11 took the leg to 600 ohm for the stability row; review F3
replaced it by half of the tank capacitor behind about 21 ohm (CTB and RC in
cells/lna.spice), about 1.05 kohm across the tank at 2.45 GHz, the first
cut's damping again, which also damps the tank's return above the band
(docs/failures/lna-tank-return-undamped.md).
