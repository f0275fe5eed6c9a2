# Package and bond wires (operating conditions)

The receiver's figures (signoff/wurx.toml, signoff/lna.toml, signoff/mixer.toml)
are taken with a QFN package model between the board and the die's pads
(`cells/package.spice`, instantiated by the top `wurx` and by every RF and
receiver bench; review E2). It is outside the IP: ideal L, R and C. The
values are typical QFN figures, not a vendor's data; the datasheet's figures
hold for a package within them.

| part | value | reason |
|---|---|---|
| bond wire (RFIN, VDD, VSS, ITEST: one each) | 1 nH with its skin-effect loss | a 25 um gold wire about 1 mm long with the lead's share, about 1 nH/mm |
| bond loss | `bondloss` in series with each bond: a three-section R-L ladder, R rising as sqrt(f): 0.050 ohm at DC, 0.21 ohm at 2.45 GHz, 0.39 ohm at 8.44 GHz, 0.82 ohm at 40 GHz | skin effect of 1 mm of 25 um gold (skin depth 1.6 um at 2.45 GHz) and the QFN lead's copper, fitted from 1 to 40 GHz within 1.25 % (below); until review F3 a fixed 1 kohm across each bond, 8 to 80 times too lossy where the stability is judged (docs/failures/package-bond-loss.md) |
| RFIN pad | 50 fF to VSS | a 60 x 60 um top-metal pad over the substrate |
| RFIN ESD | 100 fF: 50 fF to VSS, 50 fF to VDD | a signal pad's diode pair |
| ITEST pad and ESD | as RFIN | ITEST is an ordinary pad, tied to VDD on the board in use |
| VDD pad | 50 fF to VSS | as RFIN's pad |
| VSSRF (the LNA's RF ground: tank capacitors, cascode gate decap, ITEST decap, the LNA's substrate ties) | three down-bonds to the exposed paddle, 1 nH each with its loss, k = 0.3 between them: 0.53 nH together | several bonds in parallel keep the LNA's ground apart from the macro's VSS and low in inductance; neighbouring bonds couple, so three give 0.53 nH, not 0.33 nH |
| VSSLS (Ls's return) | two down-bonds, 1 nH each with its loss, k = 0.3: 0.65 nH together, part of the source degeneration | the input loop's current must not share the VSSRF bonds: shared, mu fell to 0.66 at 4 GHz (docs/failures/lna-shared-ground-bond.md) |
| coils | none on the board | Lg, Ls, La and Lout are on-chip spirals (Q = 10, met4 strapped under met5, with their substrate capacitance, about 44 fF/nH, half at each end); with Lg on the die the RFIN pad's capacitance sits ahead of Lg, where it costs little (review E2) |

LO, EN, TRIM3..0 and FLAG are on-chip nets of the MCU: no pads, no bonds.

On the die, kit parts in the top netlist (`die_decap` in cells/wurx.spice):
VDD to VSS 10 pF of MIM, and 40 pF behind about 13 ohm (eight res_high_po
in parallel) to damp the 1.1 GHz resonance of the 10 pF with the two 1 nH
bonds (Z0 = 14 ohm); ITEST to VSSRF the same, so the tank's top (Lout) is at
RF ground on the die (6.5 ohm at 2.45 GHz against Lout's 66 ohm), its
1.3 GHz resonance with the ITEST and VSSRF bonds damped the same way.
Bench `decap` (`signoff sim signoff/notes/wurx-notes.toml decap --corner
tt,ss_cold,ss_hot,ff_hot`, 2026-12-23, with the bonds' skin-effect ladder:
the package and die_decap alone, an AC current between the pads): the
largest |Z| from 10 MHz to 10 GHz is 13.5 to 15.7 ohm at 0.83 to 0.95 GHz
from VDD to VSS and 12.8 to 15.5 ohm at 1.10 GHz from ITEST to VSSRF, and
ITEST to VSSRF is 6.8 to 7.5 ohm at 2.40 GHz (with the 1 kohm across each
bond, before review F3: 13.2 to 15.5 ohm, 12.7 to 15.4 ohm and 6.8 to
7.6 ohm). Without the damped legs (a copy of that deck at tt with the
1 kohm, not kept) the peaks were 306 ohm at 1.15 GHz and 268 ohm at
1.32 GHz.

## Bond loss: skin effect and its ladder (review F3)

A bond's loss is the wire's own impedance: above a few hundred MHz gold's
skin depth (1.6 um at 2.45 GHz) is well under the wire's 12.5 um radius and
the resistance rises as sqrt(f). `wurx/bond.py` holds the exact round-wire
impedance (Bessel functions) of 1 mm of 25 um gold (rho 2.44e-8 ohm m, 20 C)
plus the QFN lead's skin resistance (copper, about 0.5 mm of 0.2 x 0.25 mm,
under 4 % of the wire's), and fits to it a three-section R-L ladder,
R1 + (L1 || (R2 + (L2 || (R3 + (L3 || R4))))), R1 held at the DC
resistance. cells/package.spice puts that ladder (`bondloss`) in series with
every bond's external inductance, ideal parts, scaled with the bond's length
where a bench sweeps it (lbrf, lbls). Its time constants L_k/R_(k+1) are
155, 27 and 8 ps: none shorter than the 40 GHz the fit reaches. A model
figure (`python3 -m wurx.bond cells/package.spice`, 2026-12-23), the
ladder as committed (R1..R4 = 0.0499, 0.2415, 0.388, 0.384 ohm; L1..L3 =
37.5, 10.5, 3.05 pH):

| f (GHz) | R of wire and lead (ohm) | R of the ladder (ohm) | error | Q of a 1 nH bond |
|---|---|---|---|---|
| 0.1 | 0.057 | 0.052 | -8.7 % | 12 |
| 1 | 0.143 | 0.141 | -1.1 % | 44 |
| 2.45 | 0.216 | 0.215 | -0.4 % | 72 |
| 8.44 | 0.389 | 0.390 | +0.3 % | 136 |
| 13 | 0.480 | 0.477 | -0.6 % | 171 |
| 20 | 0.592 | 0.592 | 0.0 % | 212 |
| 30 | 0.722 | 0.726 | +0.6 % | 260 |
| 40 | 0.832 | 0.822 | -1.2 % | 306 |

Worst error of R from 1 to 40 GHz: 1.25 % (a two-section ladder: 7.9 %).
Below 1 GHz the ladder tends to the DC resistance a little faster than the
wire (-8.7 % at 0.1 GHz, 5 mohm), where the bonds' loss plays no part in any
row. The ladder's reactance is the wire's internal inductance, 37 pH at DC
and 12 pH at 2.45 GHz (the wire's own: 50 and 13 pH), against the bond's
1 nH. The resistivity is taken at 20 C: R moves as sqrt(rho), about +-10 %
from -40 to 85 C, which the model leaves out.

The fixed 1 kohm it replaces is a loss rising as f^2: 0.24 ohm at 2.45 GHz,
but a Q of 19 at 8.4 GHz, 12 at 13 GHz and 4 at 40 GHz, against 136, 171 and
306 for gold. The stability row rested on it: bench `lnastab` (four
corners, extracted lna as it was, 2026-12-23) 1.027 / 1.029 / 1.026 / 1.030
with the 1 kohm, 1.006 / 1.009 / 1.006 / 1.007 with the ladder (tt /
ss_cold / ss_hot / ff_hot); the LNA was then damped in the circuit
(docs/lna.md, docs/failures/lna-tank-return-undamped.md).

The 1 kohm had also stopped a 13 GHz ringing of RFIN's pad in a receiver
transient (docs/failures/package-bond-undamped.md). Check of the ladder in
a transient: bench `conv` at tt, on a copy of the deck with `.tran 5p 0.4u
0 5p` (the committed 10 ps is borderline, review F7), lna and mixer
extracted, 2026-12-23:

| package, lna | conversion gain | time points | "timestep too small" |
|---|---|---|---|
| 1 kohm across each bond, the lna as it was | 60.11 dB | 92,125 | no |
| the ladder, the lna as it was | 60.18 dB | 92,125 | no |
| the ladder, the lna as redrawn (docs/lna.md) | 61.26 dB | 92,125 | no |

The ladder moves the gain by +0.07 dB. In the spectrum of the RFIN pad's
voltage and of the die's VDD to VSS over the gain window (0.2 to 0.4 us,
Hann window; the first two rows) the largest line in each band (2.3 to 2.6,
6 to 11, 11 to 16 and 16 to 40 GHz) is the same within 5 % with either
package, each at the tone or an LO harmonic (pad: 4.05e-4 V at 9.8 GHz and
1.53e-4 V at 14.7 GHz with the 1 kohm, 4.23e-4 and 1.59e-4 V with the
ladder): no line grows near the pad's 13 GHz resonance. With the 1 kohm the operating
point needed gmin stepping; with the ladder it did not. Not run: the
receiver's own transients (rx, rx_offset, their mismatch samples, where the
ringing was seen) with the ladder.

## Ground inductance and stability

`make bondsweep` (bench lnastab at the four corners with each VSSRF bond's
inductance swept, lbrf, then each VSSLS bond's, lbls; the ladder scaled with
the bond, 1 mm a nH), with the sweep's values widened on the command line
(`make bondsweep LBRF=0.1n,0.25n,0.5n,1n,2n,4n,8n,20n,40n
LBLS=0.1n,0.25n,0.4n,0.5n,0.6n,0.75n,1n,1.25n,1.5n,2n,3n`) and the ends
beyond it by `signoff sim signoff/wurx.toml lnastab --corner
tt,ss_cold,ss_hot,ff_hot --at lbrf=0.03n,100n` and `--at
lbls=0.01n,0.03n,0.05n,5n,10n`; extracted lna as redrawn for review F3,
skin-effect bonds, 2026-12-23 (docs/lna.md has the tables). mu >= 1 from
0.1 to 40 GHz holds at every value swept: each VSSRF bond from 0.03 to
100 nH (least mu 1.040, at 20 to 100 nH, ss_hot, 28 GHz), each VSSLS bond
from 0.01 to 10 nH (least mu 1.021, at 0.01 nH, ss_hot and ff_hot, 40 GHz).
So no largest VSSRF bond and no least VSSLS bond for mu >= 1 was found
within those ends; the margin of 1.05 holds only near the package as
modelled: each VSSRF bond from 0.1 to 1 nH, each VSSLS bond from 1 to 1.25 nH
(1.054 at 1 nH). The input match was set with 1 nH VSSLS bonds and was not
swept with them: a package with other VSSLS bonds needs Ls retuned.

Before review F3 (the same sweep with the 1 kohm not yet added, the lna as
it was then) the bounds were each VSSRF bond 0.25 to 40 nH (least mu
1.004) and each VSSLS bond 0.75 nH or more (0.9991 at 0.5 nH, 0.9979 at
0.25 nH).
