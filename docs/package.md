# Package and bond wires (operating conditions)

The receiver's figures (signoff/wurx.toml, signoff/lna.toml, signoff/mixer.toml)
are taken with a QFN package model between the board and the die's pads
(`cells/package.spice`, instantiated by the top `wurx` and by every RF and
receiver bench; review E2). It is outside the IP: ideal L, R and C. The
values are typical QFN figures, not a vendor's data; the datasheet's figures
hold for a package within them.

| part | value | reason |
|---|---|---|
| bond wire (RFIN, VDD, VSS, ITEST: one each) | 1 nH, 0.2 ohm | a 25 um gold wire about 1 mm long with the lead's share, about 1 nH/mm; 0.2 ohm is its resistance at 2.45 GHz (skin depth 1.6 um; 0.05 ohm at DC) |
| bond loss rising with frequency | 1 kohm across each bond's inductance | skin effect and radiation: 0.24 ohm in series at 2.45 GHz, a Q of about 12 at the RFIN pad's 13 GHz resonance, which rang undamped in the transient without it (docs/failures/package-bond-undamped.md) |
| RFIN pad | 50 fF to VSS | a 60 x 60 um top-metal pad over the substrate |
| RFIN ESD | 100 fF: 50 fF to VSS, 50 fF to VDD | a signal pad's diode pair |
| ITEST pad and ESD | as RFIN | ITEST is an ordinary pad, tied to VDD on the board in use |
| VDD pad | 50 fF to VSS | as RFIN's pad |
| VSSRF (the LNA's RF ground: tank capacitors, cascode gate decap, ITEST decap, the LNA's substrate ties) | three down-bonds to the exposed paddle, 1 nH and 0.2 ohm each, k = 0.3 between them: 0.53 nH together | several bonds in parallel keep the LNA's ground apart from the macro's VSS and low in inductance; neighbouring bonds couple, so three give 0.53 nH, not 0.33 nH |
| VSSLS (Ls's return) | two down-bonds, 1 nH and 0.2 ohm each, k = 0.3: 0.65 nH together, part of the source degeneration | the input loop's current must not share the VSSRF bonds: shared, mu fell to 0.66 at 4 GHz (docs/failures/lna-shared-ground-bond.md) |
| coils | none on the board | Lg, Ls, La and Lout are on-chip spirals (Q = 10, with their substrate capacitance, about 38 fF/nH, half at each end); with Lg on the die the RFIN pad's capacitance sits ahead of Lg, where it costs little (review E2) |

LO, EN, TRIM3..0 and FLAG are on-chip nets of the MCU: no pads, no bonds.

On the die, kit parts in the top netlist (`die_decap` in cells/wurx.spice):
VDD to VSS 10 pF of MIM, and 40 pF behind about 13 ohm (eight res_high_po
in parallel) to damp the 1.1 GHz resonance of the 10 pF with the two 1 nH
bonds (Z0 = 14 ohm); ITEST to VSSRF the same, so the tank's top (Lout) is at
RF ground on the die (6.5 ohm at 2.45 GHz against Lout's 66 ohm), its
1.3 GHz resonance with the ITEST and VSSRF bonds damped the same way.
Bench `decap` (`signoff sim signoff/notes/wurx-notes.toml decap --corner
tt,ss_cold,ss_hot,ff_hot`, 2026-12-23: the package and die_decap alone, an
AC current between the pads): the largest |Z| from 10 MHz to 10 GHz is
13.2 to 15.5 ohm at 0.87 to 0.95 GHz from VDD to VSS and 12.7 to 15.4 ohm at
1.10 to 1.15 GHz from ITEST to VSSRF, and ITEST to VSSRF is 6.8 to 7.6 ohm at
2.40 GHz. Without the damped legs (a copy of that deck at tt, not kept) the
peaks were 306 ohm at 1.15 GHz and 268 ohm at 1.32 GHz.

Ground inductance and stability (`make bondsweep`, bench lnastab at the four
corners, extracted lna, 2026-12-23, run before the 1 kohm of loss across each
bond was added; with it mu at 1 nH bonds is 1.026 to 1.030, the clean-clone
run of 6cbad48, so the bounds below are the lossless bonds'; docs/lna.md): the LNA stays stable
(mu >= 1 from 0.1 to 40 GHz) with each VSSRF bond anywhere from 0.25 to
40 nH (the sweep's ends; least mu 1.004), since no RF current of the input
loop leaves the die through them; each VSSLS bond must be 0.75 nH or more
(least mu 1.002 at ff_hot; 0.9991 at 0.5 nH, 0.9979 at 0.25 nH), up to 3 nH
(the sweep's end). The input match was set with 1 nH VSSLS bonds and was not
swept with them: a package with other VSSLS bonds needs Ls retuned.
