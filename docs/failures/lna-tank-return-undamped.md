# lna: the tank capacitor's return left the LNA lossless near 8.4 GHz

**Seen.** Review F3 and bench `lnastab` with the bonds' physical loss
(skin effect, docs/failures/package-bond-loss.md), extracted lna as drawn
for issue 11, 2026-12-23: mu_min 1.006 / 1.009 / 1.006 / 1.007 (tt /
ss_cold / ss_hot / ff_hot), at 8.44 GHz (8.94 at ff_hot). At tt, 8.44 GHz:
|S22| 0.88, S21 -13.6 dB, S12 -14.2 dB. S21 and S12 are nearly equal: the
LNA is no longer an amplifier there but a passive, nearly lossless two-port,
and for that mu tends to 1. The schematic lna on the same package reads
1.026 (at 40 GHz), and 1.52 at 8.44 GHz.

**Where.** Node voltages at 8.44 GHz (an AC run on a copy of the lnastab
deck, tt, 1 V AC at port 2 through its 50 ohm; OUT at 0.25 V): the die's
pads all move with OUT, VDD and VSS 0.23 V (98 degrees), VSSRF 0.15 V and
ITEST 0.16 V (93 degrees), VSSLS 0.09 V. OUT's way onto them is the tank
capacitor Ct (0.87 pF MIM, lossless) to VSSRF; RFIN's pad (150 fF to VSS
and VDD) and Lg's substrate capacitance (to VSSRF) put port 1 on the same
nodes.
Comparing the extraction with the schematic (copies of the deck, tt, each
group of the extraction's capacitances added to the schematic or taken out
of the extraction): one capacitance decides it, 1.16 pF from VDD to VSSRF
(the bias array's n-well and VDD buses over the LNA's substrate; the
schematic has about 0.54 pF there, device capacitances). The die has two
ground islands, VDD with VSS (10 pF of decap and the VDD and VSS bonds) and
VSSRF with ITEST (10 pF and the three VSSRF bonds and the ITEST bond); the
capacitance between them closes a loop through the bonds of about 0.85 nH.
In the schematic that loop resonates at 7.5 GHz, where OUT is loaded
(|S22| 0.19) and mu is 4.1; with the extraction's 1.16 pF added it moves to
4.2 GHz (mu at 8.44 GHz 1.52 -> 1.026), and 8.4 GHz is left with nothing
but the lossless Ct to the bonding islands. Taking that one capacitance out
of the extraction: mu at 8.44 GHz 1.076, mu_min 1.020 (at 40 GHz). Not the
MIM's double-counted overlap (review F3: removing those leaves 1.005).

**Fix.** Half of the tank capacitor returns through a resistor (cells/lna.spice:
CTA 0.435 pF to VSSRF, CTB 0.435 pF behind RC, five res_high_po_5p73 of
l = 0.6 in parallel, about 21 ohm), which makes OUT's path to the die's
ground lossy at every frequency above the band. At 2.45 GHz it is the
tank's damping (about 1.05 kohm across the tank), which replaces the old leg
of 600 ohm and 3 pF. Bench `lnastab`, extracted lna as redrawn, 2026-12-23:
mu_min 1.055 / 1.055 / 1.054 / 1.056, at 30 GHz; gain to OUT at 2.43 GHz up
0.2 to 2.1 dB (docs/lna.md).

**Tried** (copies of the lnastab deck, the extraction before the redraw,
ideal R, bonds with skin-effect loss, four corners): all of Ct behind r
(RD and Cdd removed): r = 2 ohm 1.037 (ff_hot, 8.4 GHz) to 1.051, 3 ohm
1.054, 5 to 20 ohm 1.057 to 1.059; half of Ct behind 37 ohm 1.052, 30 %
behind 80 ohm 1.027 (40 GHz), 70 % behind 14 ohm 1.057. Above about 3 ohm
the minimum sits at 30 GHz whatever r is: the whole die moving on its bonds
(every pad in phase), which the LNA's output cannot damp. An RC of 50 ohm and
100 fF from the RFIN pad to VSSRF raised it to 1.075 (all of Ct behind
9.3 ohm), at 2.7 dB less S11 margin; it would sit outside the drawn core
and was not taken. The kept split gives up 0.003 of mu against all of Ct
behind about 7 ohm (16 resistors) for 0.3 to 0.5 dB more gain and five
resistors.
