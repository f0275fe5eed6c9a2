# lna: 2.45 GHz cascode LNA with Cd and La

Cell `cells/lna.spice`, bench `benches/lna.sp`. Cascode with inductive source
degeneration, a MIM capacitor Cd across M1's gate-source and an interstage coil
La between M1's drain (D1) and M2's source (S2), sized from the input-match and
noise equations of "A 1.2V 2.4GHz Integrated Direct Downconversion Receiver
Front-End", Section 2 (equations 1 to 13). All figures below are ngspice
simulations with the kit's models, run 2026-12-22 (before the package) and
2026-12-23 (issue 11: the package, the on-chip coils, the LNA's own grounds;
each figure says which) with `signoff sim` on the
committed benches named beside them (bench `lna`, `lnastab` and `trim`
through signoff/wurx.toml; `lna_op` through signoff/notes/wurx-notes.toml,
`make notes`; the 300-sample lots by `make trim300`). Each table says whether
the lna was the schematic (junction areas, estimated wire loads) or the
extracted layout (docs/layout.md): the trim runs and the equations' operating
point are schematic, the S11, NF, gain and stability table extracted.

## Coils: on-chip spirals (lna_rf in cells/wurx.spice, `spiral`, Q = 10 at 2.45 GHz, same R at DC)

Since issue 11 (review E2) every coil is an on-chip spiral outside the drawn
cell, lumped as before (L with the series R of Q = 10) with its shunt
capacitance to the substrate (VSSRF), about 44 fF/nH, half at each end
(cells/coil.spice: a 6 um track of met5 with met4 strapped under it, about
500 um of track a nH: 18 mohm/sq, 1.5 ohm a nH at DC, so Q 10.3; the
stack's bottom is met4, 8.42 aF/um2 and 36.68 aF/um a side in Magic's
tech, the fringe halved by the neighbouring turns; until issue 17 the
model's track was met5 alone at 38 fF/nH, whose resistance allows a Q of
6.4 only, docs/failures/spiral-q-track-resistance.md). The package (cells/package.spice, docs/package.md)
adds RFIN's bond (1 nH) ahead of Lg and the two VSSLS bonds (0.65 nH
together) under Ls. Values retuned for gain in issue 17 (review F4, section
below; before it Lg 4.7, Ls 1.9, La 3.0, Lout 4.4 nH, the package retune of
issue 11):

| coil | value | series R | substrate C (each end) | role |
|---|---|---|---|---|
| Lg (RFIN pad to RFG) | 4.5 nH | 6.9 ohm | 99 fF | with RFIN's bond, Lt = 1 + 4.5 + 1.8 + 0.65 = 7.95 nH resonates with the input capacitance |
| Ls (SRC to the VSSLS pad) | 1.8 nH | 2.8 ohm | 40 fF | with the VSSLS bonds, the real part of Zin (eq. 7); the least that keeps mu at 1.05 or more (review F4) |
| La (D1 to S2) | 8.0 nH | 12.3 ohm | 176 fF | interstage coil (eq. 13): from 3 to 8 nH, +0.35 dB of gain a nH for about +0.07 dB of NF (review F4) |
| Lout (OUT to the ITEST pad) | 4.3 nH | 6.6 ohm | 95 fF | output tank near 2.45 GHz; its top on the die's ITEST decap |

The series R is the model's Q = 10, which the strapped track's resistance
allows (a 6 um met5 track alone gives Q about 6.4; review F4 below,
docs/failures/spiral-q-track-resistance.md). The coils' geometry is an
estimate: not drawn and not field-solved (pending coil-geometry).

Before issue 11 the coils were ideal-grounded Q = 10 coils with no pad or
bond: Lg 6.3, Ls 1.5, La 3.0, Lout 4.3 nH.

## Circuit

- CB 6.6 pF (MIM) in series at M1's gate (R1): 13 x Ct. RB 15 kohm
  (res_high_po) from the bias node NB: RB*(CB+Ct) = 107 ns at tt, 135 ns at
  res/cap high (limit 150 ns).
- M1 148/0.15 um, 37 fingers of 4 um; Cd 0.38 pF (MIM) from G1 to SRC.
- M2 60/0.15 um, 15 fingers; gate G2 is a bias (below), decoupled by 1 pF.
- Output (review F3): the tank capacitor, 0.87 pF of MIM at OUT, in two
  halves: CTA (0.435 pF) to VSSRF and CTB (0.435 pF) to VSSRF through RC,
  five res_high_po_5p73 of l = 0.6 in parallel (about 21 ohm). At 2.45 GHz
  CTB behind 21 ohm is about 1.05 kohm across the tank, the first cut's
  damping, so that the +-11% MIM corners, which move the tank by about +-6%,
  cost about 1.5 dB rather than 3 dB (docs/failures/lna-tank-detuning.md); no
  DC path, so ITEST carries M1's current alone (R2). Above the band it makes
  OUT's path to the die's ground lossy, which the stability needs once the
  bonds have their physical loss (below; docs/failures/lna-tank-return-undamped.md).
  It replaces issue 11's damping leg of 600 ohm and 3 pF across the tank
  (first 1 kohm, then 600 ohm for mu near 8.5 GHz), which with the package's
  1 kohm across each bond held mu just over 1.
- Ground (review E1): the whole cell sits on VSSRF, the LNA's RF ground pad
  (three bonds of its own): the tank capacitors, the cascode gate's decap,
  every substrate tie (so every NMOS bulk and resistor body; the substrate
  under the cell is one node in the extraction, no deep n-well), and the
  bias NMOS, so M3's source sits on M1's ground. Ls returns on its own pad,
  VSSLS (two bonds), not on VSSRF: shared, the input loop's current bounced
  the tank's ground and mu fell to 0.66 at 4 GHz
  (docs/failures/lna-shared-ground-bond.md).
- Cascode gate: G2's 1 pF decap sits behind about 175 ohm (two
  res_high_po_5p73 of l = 5 in parallel), which damps G2's resonances with
  the ground bonds; 62 ohm (l = 1) gave 0.15 to 0.2 dB less NF but mu 0.9999
  at ff_hot (`lnastab`, dev runs of 2026-12-23).
- The macro's on-die decoupling (die_decap in cells/wurx.spice, kit MIM and
  res_high_po in the top netlist, not drawn): ITEST to VSSRF 10 pF (the
  tank's top at RF ground on the die) and 40 pF behind about 13 ohm, which
  damps the 10 pF's 1.3 GHz resonance with the ITEST and VSSRF bonds; VDD to
  VSS the same (docs/package.md).
- Bias (review D4, below): IBN takes the trim unit Iu from iref, 10.5 uA
  since issue 17 (10 uA before; Trim, below), into a PMOS diode, one
  unit of 16/2 um (two fingers of 8 um). PMOS legs of the same unit, 22 fixed
  + 2, 4, 8, 16 switched by TRIM0..3 (every unit with its own 4/0.3 um source
  switch, L = 0.3 by the project's leakage rule, review E6; the off legs
  pass 37 pA at code 0, ff_hot, 0.18 uA at L = 0.15, below; TRIM bits
  through inverters), feed M3: I_M3 = Iu (22 + 2 code),
  399 uA at code 8. M3 (36/0.15 um, M1's finger, 1/4.11 of M1) sits under a
  cascode M4 (16/0.15 um, M2's finger) whose gate is G2, as M2's is: D1 and
  M3's drain Y both sit at V(G2) - Vgs, so Vds3 = Vds1 at every code, corner
  and supply (low-voltage cascode mirror; the first cut's plain diode
  compressed the trim span, docs/failures/lna-trim-span-compression.md).
  G2 = Vgs5 + I5 R5 with one unit (Iu) into the diode M5 over R5 (40 um of
  0.35 um res_high_po).
- Power-down (ENI low, ENB high): IBN pulled to VDD (every leg gate), all source
  switches open, NB to VSSRF (so M1's gate to VSSRF through RB), G2 to VSSRF. No gate
  floats. The whole receiver's power-down current is the `pdown` row (below).

## Equations with this design's numbers (tt, 1.8 V, 27 C, code 8, real iref)

This section is the first cut's, before the package (2026-12-22): the
coils then were Lg 6.3, Ls 1.5 nH on an ideal ground. With the package the
loop is Lt = 8.3 nH (RFIN's bond 1, Lg 4.7, Ls 1.9, the VSSLS bonds 0.65 nH)
and the simulated figures are in the next section; the operating point
below is the first cut's; with the package, bench `lna_op` (`signoff sim
signoff/notes/wurx-notes.toml lna_op --schematic --corner tt`, 2026-12-23)
gives I_D1 = 1.501 mA, gm1 = 20.9 mS, Cgs1 = 77.6 fF, Cgg1 = 108 fF, Vds1 =
0.38 V, gm2 = 16.6 mS, G2 at 1.25 V over VSSRF: within 2 % of the figures
below.

Operating point from bench `lna_op` (tt, schematic: device parameters are
read by their schematic names; the extracted core draws the same 1.525 mA):
I_D1 = 1.525 mA,
gm1 = 21.2 mS, Cgs1 = 77.7 fF (intrinsic; the gate's total Cgg1 = 108 fF with
overlaps), Vds1 = 0.38 V, gm2 = 16.7 mS, G2 at 1.25 V. Cd = 0.38 pF,
CB = 6.60 pF, f0 = 2.45 GHz, w0 = 1.539e10 rad/s, Rs = 50 ohm.

| eq. | quantity | from the equation | simulated (schematic) |
|---|---|---|---|
| (2) | Lt = Lg + Ls | 7.8 nH (8.4 nH on the schematic before the layout) | - |
| (3) | Ct = Cgs1 + Cd | 0.078 + 0.382 = 0.46 pF (intrinsic Cgs) | the Xin = 0 point sits near 2.45 GHz (Xin = +1.1 ohm at 2.45 GHz, extracted, `lna`), which with 7.8 nH and CB in series needs about 0.6 pF: the rest is the gate's overlap and bulk capacitance, the G1 and RFG wiring and Cgd1 with the gain to D1 |
| (4) | Rt = Rg + Rl | Rl = 12.9 ohm (Q = 10 coils); Rg (eq. 5) not in the model | - |
| (5) | Rg = Ro W/(3 n^2 L) | Ro = 48.2 ohm/sq, n = 37: 11.5 ohm with gates contacted on one end, 2.9 ohm on both ends (as drawn, docs/layout.md) | not simulated: the kit model has rgatemod = 0 and the extraction is C only; about 0.06 more on F (0.2 dB) |
| (6) | f0 = 1/(2 pi sqrt(Lt Ct CB/(Ct+CB))) | 2.67 GHz with Ct = 0.46 pF | near 2.45 GHz (Im Zin = 0) |
| (7) | Rs = Rt + gm1 Ls/Ct | 12.9 + 69 = 82 ohm | Re Zin = 41.9 ohm at 2.45 GHz, extracted (`lna`) |
| (9) | Q = 1/(4 pi Rs f0 Ct) | 1.4 (under 5) | S11 at most -14.4 dB from 2.4 to 2.5 GHz at every corner (`lna`, extracted) |
| (10) | fT = gm1/(2 pi Ct) | 7.3 GHz | - |
| (11) | F = 1 + Rt/Rs + gamma gd0 Rs (f0/fT)^2 | with gd0 taken as gm1 (not simulated) and gamma = 1: 1 + 0.25 + 0.12 = 1.37, 1.4 dB | NF 2.98 dB at tt (`lna`, extracted, referred to 290 K) |
| (13) | Zin2 = 1/(gm2 + j w Cgs2) | 60 ohm | - |

Ls was chosen on the simulated Zin, not on eq. (7) alone: eq. (7) would give
Ls = (50 - 12.9)/(2 pi fT), under 1 nH, but the gate-to-ground share of the
gate capacitance and the current through Cgd1 with the complex gain to D1
(set by La and M2) take about 40% off gm1 Ls/Ct; La raises that share, as the
reference notes for its Fig. 5 to 7. Lg then set Im Zin = 0 at 2.45 GHz. The
first cut's sweep of La (0.1, 3 and 8 nH) was made in a scratch deck that was
not kept, so its figures are not given here. The model's short-channel
channel noise at L = 0.15 um is well above eq. (11)'s long-channel term,
which is why the simulated F sits above the equation's.

## Review F4: the input side retuned (issue 17)

Review F4 (issue 17, item 1): win back the gain the package took
(docs/failures/lna-package-gain-loss.md) at the four corners, with every LNA
row met and mu at least 1.05 (the F3 margin). Only lna_rf's coils in
cells/wurx.spice changed (no layout, no change to cells/lna.spice or the
package). Kept: Lg 4.5, Ls 1.8, La 8.0, Lout 4.3 nH (before: 4.7, 1.9, 3.0,
4.4 nH).

Committed benches, 2026-12-24, the lna and the mixer the extracted layout
(build/extracted as of issue 16), the rest schematic: `signoff sim
signoff/wurx.toml lna --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 2
--out build/runs/f4_lna`, the same for lnastab (`--out build/runs/f4_stab`),
conv and model one corner a run (`--out build/runs/f4c2_conv_CORNER`,
`build/runs/f4c2_model_CORNER`):

| corner | s11_db (worst 2.4-2.5 GHz) | nf_db (2.45 GHz, 290 K) | id_ma | Zin at RFIN, 2.45 GHz | gain RFIN to OUT, 2.45 GHz (before) | mu_min (at) | conv gain_db | model sensitivity_dbm (before) |
|---|---|---|---|---|---|---|---|---|
| tt | -14.1 | 3.94 | 1.494 | 35.7 + j5.0 ohm | 20.47 dB (18.43) | 1.054 (30 GHz) | 62.77 | -66.1 (-64.6) |
| ss_cold | -15.5 | 3.97 | 1.032 | 38.4 + j8.7 ohm | 17.90 dB (15.62) | 1.053 (30 GHz) | 60.07 | -65.8 (-63.9) |
| ss_hot | -16.9 | 5.12 | 1.533 | 39.9 + j7.0 ohm | 18.26 dB (15.91) | 1.052 (30 GHz) | 61.39 | -65.3 (-63.2) |
| ff_hot | -10.7 | 3.77 | 2.116 | 29.6 + j1.4 ohm | 22.35 dB (20.47) | 1.055 (30 GHz) | 64.04 | -64.9 (-64.1) |

"Before" is the same bench on the coils before (`--out
build/runs/base_lna_tt`, `build/runs/base_lna`, 2026-12-24; model figures
from signoff/wurx.toml's rows of issue 16). Gain +1.9 to +2.4 dB at the four
corners; at 2.43 GHz (the receiver's tone; dev runs below) 20.66 / 18.20 /
18.54 / 22.43 dB against F3's 18.65 / 15.96 / 16.24 / 20.50 dB, the model's
lna_gain_db to the digit. The model's sensitivity moves 1.5 / 1.9 / 2.1 dB
at tt / ss_cold / ss_hot, about dB for dB, but only 0.8 dB at ff_hot for
1.9 dB of gain (not broken down): the stretch row (at most -65 dBm) is met
at tt, ss_cold and ss_hot and missed by 0.1 dB at ff_hot. With the
strapped spirals (below) and the middle IF pair at L = 0.25 (docs/ifamp.md)
the chain reads -66.9 / -66.6 / -66.2 / -65.8 dBm, met at every corner
(the clean-clone CI run of 56d9dd1, README.md).
Limits: S11 at most -8 dB (stretch -10 dB: ff_hot at -10.7 dB against
-11.6 dB before, 0.7 dB of margin), NF at most 6 dB (NF +0.19 to
+0.23 dB, with La: about +0.07 dB a nH in the candidates), mu at least 1 (1.052 at the worst, ss_hot:
the 1.05 margin kept), conversion gain at least 30 dB (tt 61.24 dB before,
review F3): met at the four
corners. The minimum of mu stays the die's motion on its bonds near 30 GHz;
below 20 GHz mu is at least 1.116 (dev runs). Conv at tt at half the step
(`--at tmax=5p`, `--out build/runs/f4c2_conv_tt_5p`, tolerance
stated beforehand 0.2 dB): 62.79 dB against 62.77 dB at 10 ps, within it.

Candidates (dev runs: a scratch copy of the decks of the committed runs
above, base_lna and base_stab, with lna_rf's coils replaced, ngspice with
signoff's start-up settings, 2026-12-24; the scratch reproduces the committed
base runs to the printed digits; Lg / Ls / La / Lout in nH; gain RFIN to OUT
at 2.45 GHz):

| Lg / Ls / La / Lout | corner | gain | S11 worst | NF | mu_min (at) | note |
|---|---|---|---|---|---|---|
| 4.7 / 1.9 / 3 / 4.4 (before) | tt, ss_hot, ff_hot | 18.43, 15.91, 20.47 | -16.1, -20.8, -11.6 | 3.74, 4.89, 3.57 | 1.055, 1.054, 1.056 (30 GHz) | committed runs |
| 4.5 / 1.5 / 3 / 4.4 | tt, ss_hot, ff_hot | 19.72, 17.19, 21.76 | -13.3, -16.0, -10.1 | 3.58, 4.67, 3.44 | 1.047, 1.045, 1.048 (34 GHz) | the failure note's try, Lg retuned; mu under 1.05 |
| 4.5 / 1.2 / 3 / 4.4 | tt, ff_hot | 20.75, 22.94 | -11.6, -9.2 | 3.50, 3.37 | - | S11 stretch missed at ff_hot |
| 4.5 / 1.2 / 3 / 4.7 | tt, ss_hot, ff_hot | 19.96, 17.24, 22.53 | -12.5, -13.9, -10.2 | 3.50, 4.57, 3.37 | 1.041, 1.039, 1.041 (38 GHz) | a larger Lout raises the real part, costs gain; mu low |
| 4.6 / 1.2 / 4 / 4.7 | tt, ss_hot, ff_hot | 20.20, 17.46, 22.83 | -12.5, -13.7, -10.2 | 3.57, 4.67, 3.43 | 1.041, 1.039, 1.041 (38 GHz) | mu low |
| 4.55 / 1.7 / 4 / 4.4 | ss_hot, ff_hot | 16.88, 21.45 | -17.6, -10.6 | 4.84, 3.55 | 1.0495, 1.052 (32 GHz) | |
| 4.55 / 1.7 / 6 / 4.4 | ss_hot, ff_hot | 17.59, 22.18 | -16.9, -10.6 | 4.99, 3.66 | 1.049, 1.053 (32 GHz) | La for gain |
| 4.55 / 1.8 / 7 / 4.4 | all four | 20.07, 17.34, 17.68, 22.16 | -14.6, -16.2, -17.6, -11.0 | 3.91, 3.95, 5.09, 3.74 | 1.052 to 1.055 (30 GHz) | tt, ss_cold, ss_hot, ff_hot |
| 4.55 / 1.8 / 8 / 4.3 | all four | 20.40, 17.83, 18.20, 22.29 | -14.2, -15.3, -16.8, -10.8 | 3.95, 3.99, 5.13, 3.78 | 1.052 to 1.055 (30 GHz) | |
| 4.55 / 1.8 / 9 / 4.2 | ss_hot, ff_hot | 18.55, 22.09 | -15.8, -10.8 | 5.16, 3.81 | 1.052, 1.056 (30 GHz) | ff_hot loses |
| 4.5 / 1.8 / 8 / 4.3 (kept) | all four | 20.47, 17.90, 18.26, 22.35 | -14.1, -15.5, -16.9, -10.7 | 3.94, 3.97, 5.12, 3.77 | 1.052 to 1.055 (30 GHz) | committed runs, table above |
| kept, Lg at 10 fF/nH (a narrower track) | ss_hot, ff_hot | 18.25, 22.18 | -20.2, -11.7 | 5.00, 3.68 | 1.054, 1.058 | less C at RFG: match and mu, no gain; the narrower track's R not in it |
| kept, Lg at Q 15 and 28 fF/nH (a wider track) | ss_hot, ff_hot | 18.61, 22.81 | -13.4, -8.8 | 5.02, 3.66 | 1.050, 1.054 | S11 stretch missed at ff_hot |
| kept, every coil at Q 6.4 | tt, ss_hot | 17.72, 15.74 | -16.4, -19.8 | 4.60, 5.84 | 1.058, 1.056 | the track's own R (docs/failures/spiral-q-track-resistance.md) |
| before, every coil at Q 6.4 | tt, ss_hot | 15.97, 13.78 | -17.0, -22.4 | 4.38, 5.60 | 1.060, 1.059 | |

Also tried (docs/failures/lna-f4-degeneration-stability.md): Lg's
substrate capacitance removed on the coils before (tt: 17.47 dB, Zin 50.4 -
j13.8 ohm; with Lg 5.2 nH 17.43 dB): less capacitance at RFG raises the real
part, not the gain, which follows Ls; a shunt capacitor at the RFIN pad
(100 fF to 1.4 pF) with Lg up to 6.6 nH; an RC of 50 ohm and 60 or 100 fF
from the RFIN pad to VSSRF (mu 1.050 to 1.052 with Ls 1.5, S11 at ff_hot
-8.9 to -9.3 dB). None kept.

Why La: the interstage coil from 3 to 8 nH adds about 0.35 dB of gain a nH
at every corner with mu unchanged and NF about +0.07 dB a nH (read as La
resonating more of D1's and S2's capacitance, so that less of M1's signal
current is lost into them, eq. 13; not broken down by a run); Ls sets mu near 30 to 38 GHz, and 1.8 nH
is the least that holds 1.05 at ss_hot. Lout 4.3 nH with La 8 keeps the
tank centred. Lg 4.5 nH sets Xin near zero between ss_hot (+j7) and ff_hot
(+j1.4).

La's DC drop: M1's current crosses La (12.3 ohm of the Q = 10 model, the same
R at DC): 18 mV at tt against 7 mV before, so D1 sits 11 mV further from M3's
drain Y in the bias mirror (Vds3 = Vds1 held by the cascodes): the LNA's
current at code 8 moves from 1.503 to 1.494 mA at tt (-0.6 %), 1.538 to 1.533
mA at ss_hot, 2.140 to 2.116 mA at ff_hot (-1.1 %; bench lna's id_ma). Trim
at tt (`signoff sim signoff/wurx.toml trim --corner tt -j 2 --out
build/runs/f4_trim_tt`, 10 samples at each of 1.62, 1.8 and 1.98 V, 27 C,
2026-12-24): error after trim at most 2.50 %, reach at least 39.84 % down
and 33.32 % up (2.25, 39.96 and 33.55 % before, review F3; limits 5, 25 and
25 %).

The coils' track made to carry its Q (issue 17, after the table above;
docs/failures/spiral-q-track-resistance.md): the model's Q = 10 needs met4
strapped under the 6 um met5 track (1.5 ohm a nH at DC), whose bottom on
met4 raises the substrate capacitance from 38 to 44 fF/nH (cells/coil.spice).
The same benches with it, the coils' values kept (`signoff sim
signoff/wurx.toml lna --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 4
--out build/runs/q/lna`, the same for lnastab, 2026-12-24, lna and mixer
extracted): gain RFIN to OUT 20.17 / 17.62 / 17.99 / 22.06 dB (tt /
ss_cold / ss_hot / ff_hot; 0.3 dB under the table's), S11 worst -14.4 /
-15.4 / -16.9 / -11.1 dB, NF 4.10 / 4.15 / 5.32 / 3.92 dB (+0.15 to
+0.20 dB), Xin +3.6 to +9.4 ohm, mu_min 1.061 / 1.056 / 1.055 / 1.064.
Every row is met; these are the committed coils' figures from here on.

Not run for review F4: rx, burst,
strong, rx_offset (the receiver transients whose levels follow the model's
sensitivity: signoff/wurx.toml's sens rows still use the sensitivities of
issue 16); trim at ss_cold and ff_hot and the 300-part lots; the mixer row (signoff/mixer.toml);
make bondsweep (the bond sweeps above are of the coils before); the crossing
corners; signoff/lna.toml. The physical size of an 8 nH spiral (about 4 mm
of track at 500 um a nH) is not placed in any floorplan.

## Review F3: the bonds' physical loss, the tank's return damped (extracted lna and mixer, 2026-12-23)

The package's bonds now carry their skin-effect loss (a ladder fitted to
25 um gold, docs/package.md) instead of 1 kohm across each, and the tank
capacitor is split, half of it returning through about 21 ohm (Circuit,
above; layout/core.py, docs/layout.md). Runs: `signoff sim
signoff/wurx.toml BENCH --corner tt,ss_cold,ss_hot,ff_hot -j 2` for
BENCH = lna, lnastab; the lna and the mixer the extracted layout (make
extract), the rest schematic:

| corner | s11_db (worst 2.4-2.5 GHz) | nf_db (2.45 GHz, 290 K) | id_ma | Zin at the board's RFIN, 2.45 GHz | gain RFIN to OUT, 2.43 GHz (a copy, below) | mu_min, 0.1-40 GHz (at) |
|---|---|---|---|---|---|---|
| tt | -16.1 | 3.74 | 1.503 | 39.2 - j1.9 ohm | 18.65 dB | 1.055 (30 GHz) |
| ss_cold | -19.2 | 3.78 | 1.037 | 41.9 + j4.2 ohm | 15.96 dB | 1.055 (30 GHz) |
| ss_hot | -20.8 | 4.89 | 1.538 | 43.3 + j1.9 ohm | 16.24 dB | 1.054 (30 GHz) |
| ff_hot | -11.6 | 3.57 | 2.140 | 33.4 - j7.5 ohm | 20.50 dB | 1.056 (30 GHz) |

Limits: S11 <= -8 dB (stretch -10 dB), NF <= 6 dB, mu >= 1: met at the four
corners, mu with a margin of 5.4 % at the worst (ss_hot), against the 5 %
aimed at. Through signoff/lna.toml (`signoff run signoff/lna.toml`, the
mixer a schematic, 2026-12-23): SIGNOFF PASS, row s11 -11.06 dB at worst
(ff_hot), DRC and LVS clean, the planted fault trim_leg_via caught. Trim at
tt (`signoff sim signoff/wurx.toml trim --corner tt -j 2`, 10 samples at
each of 1.62, 1.8 and 1.98 V, 27 C): error after trim at most 2.25 %, reach
at least 39.96 % down and 33.55 % up (limits 5, 25 and 25 %); ss_cold and
ff_hot not rerun (the change is at RF, the tank's DC path unchanged). The
LNA's current at tt is unchanged (1.503 mA, ITEST, bench lna); the active
power row (bench rx) was not run. Bench conv at tt: 61.24 dB at its
committed 10 ps step and 61.26 dB on a copy at 5 ps (docs/package.md). At
the four crossing corners (docs/crossings.md) mu_min is 1.052 to 1.058 and
S11 at most -11.9 dB. The mixer row (signoff/mixer.toml, the mixer
extracted and fed by the schematic lna through the package, `signoff sim
signoff/mixer.toml mixer --corner tt,ss_cold,ss_hot,ff_hot -j 2` at the
bench's committed 10 ps step): 1.94 / 2.16 / 1.80 / 1.82 dB, limit 1 dB,
against 2.72 / 2.36 / 2.22 / 2.18 dB in issue 11 (the drop not broken
down).

Gain from the board's RFIN to the tank node OUT at 2.43 GHz (the tone of
the receiver's benches), each on a copy of bench lna's deck with the gain
read at 2.43 GHz (AC and noise only), 2026-12-23, extracted:

| corner | as committed before F3 (1 kohm across each bond, 600 ohm + 3 pF damping) | skin-effect bonds, the LNA as before | skin-effect bonds, the LNA as now | change |
|---|---|---|---|---|
| tt | 17.58 dB | 17.65 dB | 18.65 dB | +1.07 dB |
| ss_cold | 15.71 dB | 15.77 dB | 15.96 dB | +0.25 dB |
| ss_hot | 16.09 dB | 16.15 dB | 16.24 dB | +0.15 dB |
| ff_hot | 18.36 dB | 18.44 dB | 20.50 dB | +2.14 dB |

The change gives back part of the damping's cost (review F4 put it at about
1 dB): the damping at 2.45 GHz is the first cut's 1 kohm equivalent, not
600 ohm. It moves more at ff_hot, where the res corner is low, than at ss
(res high): with CTB behind R the tank's loss rises with R, with the old
leg it fell with R.
The 5 to 6 dB lost with the package (review F4) is still on the input side.

### The 8.4 GHz weak mode and its damping

With the bonds' physical loss and the LNA as it was, `lnastab` read 1.006 /
1.009 / 1.006 / 1.007 (tt / ss_cold / ss_hot / ff_hot) at 8.44 GHz (8.94 at
ff_hot). There S21 and S12 are nearly equal (-13.6 and -14.2 dB at tt, |S22|
0.88): the LNA is a passive, nearly lossless two-port, and mu tends to 1.
Node voltages at 8.44 GHz (AC, port 2 driven, tt, a copy of the deck) put
every pad of the die in motion with OUT (VDD, VSS 0.23 V, VSSRF 0.15 V,
ITEST 0.16 V for 0.25 V at OUT), OUT reaching them through the lossless tank
capacitor. The extraction against the schematic (each group of the
extraction's capacitances added to the schematic or removed from the
extraction, copies of the deck, tt):

| lna on the package with skin-effect bonds | mu at 8.44 GHz | mu_min (at) | OUT's loaded dip, \|S22\| (at) |
|---|---|---|---|
| schematic | 1.523 | 1.026 (40 GHz) | 0.19 (7.5 GHz) |
| schematic + the extraction's 1.16 pF VDD to VSSRF | 1.026 | 1.014 (16.9 GHz) | 0.18 (4.2 GHz) |
| extracted | 1.006 | 1.006 (8.44 GHz) | 0.26 (4.0 GHz) |
| extracted less that 1.16 pF | 1.076 | 1.020 (40 GHz) | 0.19 (6.3 GHz) |

The capacitance from VDD (the bias array's n-well and VDD buses) to VSSRF
(the LNA's substrate) joins the die's two ground islands, VDD with VSS and
VSSRF with ITEST, in a loop through their bonds (about 0.85 nH). In the
schematic (about 0.54 pF there) it resonates near 7.5 GHz, where OUT is
loaded and mu is high; the extraction's 1.16 pF moves it to 4.2 GHz and
leaves 8.4 GHz to the lossless Ct. Review F3 showed it is not the MIM's
double-counted overlap. The other groups (RF to RF nodes, RF nodes to
VSSRF, the bias nets) move mu at 8.44 GHz less (docs/failures/lna-tank-return-undamped.md).

Attempts (copies of the lnastab deck on the extraction before the redraw,
skin-effect bonds, ideal R, four corners, least mu (at)):

| change | mu_min over the four corners | note |
|---|---|---|
| none | 1.006 (8.4 GHz) | |
| all of Ct behind r, the 600 ohm + 3 pF leg removed: r = 2 ohm | 1.037 (ff_hot, 8.4 GHz) | too little loss at 8.4 GHz |
| r = 3 / 5 / 9.3 / 20 ohm | 1.054 / 1.057 / 1.058 / 1.058 (30 GHz) | 9.3 ohm (600 ohm's damping): gain -0.4 to -0.5 dB at ss; 6.5 ohm keeps the gain at every corner but needs 16 res_high_po |
| half of Ct behind 37 ohm | 1.052 (40 GHz) | |
| 30 % of Ct behind 80 ohm | 1.027 (40 GHz) | |
| 70 % of Ct behind 14 ohm | 1.057 (30 GHz) | gain -0.2 to -0.3 dB at ss |
| half of Ct behind 20 ohm (five res_high_po, kept) | 1.054 (30 GHz) | gain +0.2 to +2.3 dB |
| all of Ct behind 9.3 ohm and 50 ohm + 100 fF from the RFIN pad to VSSRF | 1.075 (32 GHz) | S11 at ff_hot -11.5 to -10.2 dB (stretch -10), NF +0.02 to +0.06 dB; outside the drawn core; not taken |

Above about 3 ohm the minimum sits near 30 GHz whatever the resistor: the
whole die moves on its bonds there (every pad in phase), and the LNA's
output cannot damp that; only a loss at the RFIN pad raised it (last row).
The kept circuit as drawn and extracted gives 1.054 to 1.056.

### Ground inductance (make bondsweep, skin-effect bonds)

`make bondsweep LBRF=0.1n,0.25n,0.5n,1n,2n,4n,8n,20n,40n
LBLS=0.1n,0.25n,0.4n,0.5n,0.6n,0.75n,1n,1.25n,1.5n,2n,3n` (bench lnastab,
four corners; each bond's ladder scaled with its inductance, 1 mm a nH) and
the ends beyond it with `signoff sim signoff/wurx.toml lnastab --corner
tt,ss_cold,ss_hot,ff_hot --at lbrf=0.03n,100n` and `--at
lbls=0.01n,0.03n,0.05n,5n,10n`, extracted lna as now, 2026-12-23; least mu
over the four corners (ss_hot is the worst at every value, with ff_hot at
the smallest VSSLS bonds):

| each VSSRF bond (three, k = 0.3) | 0.03 | 0.1 | 0.25 | 0.5 | 1 | 2 | 4 | 8 | 20 | 40 | 100 nH |
|---|---|---|---|---|---|---|---|---|---|---|---|
| least mu | 1.045 | 1.050 | 1.056 | 1.059 | 1.054 | 1.046 | 1.043 | 1.041 | 1.040 | 1.040 | 1.040 |

| each VSSLS bond (two, k = 0.3) | 0.01 | 0.05 | 0.1 | 0.25 | 0.4 | 0.5 | 0.6 | 0.75 | 1 | 1.25 | 1.5 | 2 | 3 | 5 | 10 nH |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| least mu | 1.021 | 1.021 | 1.022 | 1.024 | 1.029 | 1.033 | 1.037 | 1.043 | 1.054 | 1.050 | 1.041 | 1.032 | 1.027 | 1.025 | 1.024 |

mu >= 1 holds at every value swept: no largest VSSRF bond (100 nH each, the
sweep's end, 1.040) and no least VSSLS bond (0.01 nH each, the sweep's end,
1.021) was found. The 1.05 margin holds only near the package as modelled:
each VSSRF bond 0.1 to 1 nH, each VSSLS bond 1 to 1.25 nH (1.050 at ss_hot
at 0.1 nH and 1.25 nH, to the post script's four digits). The match was set
with 1 nH VSSLS bonds and was not swept with them. The issue-11 bounds
(each VSSLS bond at least 0.75 nH) came from the LNA before this change,
with lossless bonds (next section).

## Simulated figures with the package (issue 11, before review F3; extracted lna and mixer, 2026-12-23)

These are issue 11's figures, the LNA with the 600 ohm + 3 pF damping leg;
its stability and bond figures were taken with lossless bonds, then with the
1 kohm across each bond (1.026 to 1.030), which review F3 found 8 to 80
times too lossy (docs/failures/package-bond-loss.md).

Issue 11 (reviews E1, E2): every RF bench carries the package model
(cells/package.spice, docs/package.md) between the board and the die, the
die's own decoupling and the on-chip spirals (lna_rf, cells/wurx.spice).
Bench `lna` (benches/lna_core.inc: real iref, code 8, 50 ohm source on the
board's RFIN, LO static with LOP = vdd and LON = 0, the mixer, iffilt and the
three ifamps as the load), `lnastab` and `conv`, each `signoff sim
signoff/wurx.toml BENCH --corner tt,ss_cold,ss_hot,ff_hot -j 2`, where the
lna and the mixer are the extracted layout as redrawn for issue 11, the rest
schematic:

| corner | s11_db (worst 2.4-2.5 GHz) | nf_db (2.45 GHz, 290 K) | id_ma | Zin at the board's RFIN, 2.45 GHz | gain RFIN to OUT, 2.45 GHz | mu_min, 0.1-40 GHz (at) | conv gain_db |
|---|---|---|---|---|---|---|---|
| tt | -15.8 | 3.81 | 1.501 | 38.8 - j2.8 ohm | 17.5 dB | 1.005 (8.4 GHz) | 60.29 |
| ss_cold | -19.2 | 3.78 | 1.035 | 41.9 + j4.0 ohm | 15.5 dB | 1.008 (20 GHz) | 58.12 |
| ss_hot | -20.8 | 4.88 | 1.536 | 43.3 + j1.8 ohm | 15.9 dB | 1.005 (8.4 GHz) | 59.64 |
| ff_hot | -11.5 | 3.72 | 2.137 | 33.6 - j9.5 ohm | 18.5 dB | 1.005 (8.9 GHz) | 60.80 |

Limits: S11 <= -8 dB (stretch -10 dB), NF <= 6 dB, conversion gain >= 30
dB, mu >= 1: met at the four corners. The match is set on the extracted
lna: on the schematic lna (`--schematic`, no wiring capacitance) S11 at
ff_hot is -8.9 dB (Zin 36.4 - j25.2 ohm); through signoff/lna.toml (the
mixer as a schematic) at tt -15.4 dB (`signoff sim signoff/lna.toml lna
--corner tt`). Against the figures before the package
(next section) the match holds, NF is 0.8 to 1 dB higher and the gain to
OUT 5 to 6 dB lower. Neither is broken down by a committed run; of the dev
runs, the cascode gate's 175 ohm against 62 ohm accounts for 0.15 to 0.2 dB
of NF and the tank damping's 600 ohm against 1 kohm for about 1 dB of gain;
the rest comes with the package and the spirals (bond and pad loss ahead of
the LNA, the spirals' substrate capacitance, the retuned coils). The
conversion gain keeps some 28 dB over its limit.

Receiver figures that move with the LNA's gain (2026-12-23, `signoff sim
signoff/wurx.toml model --corner tt`): the model bench's front deck (through
the top, so with the package) reads lna_gain_db 17.7 dB and chain_gain_db
60.2 dB; the model's sensitivity (a stretch row, at most -65 dBm) is -63 dBm
at tt, against -68.4 dBm before the package (docs/datasheet.md): the chain's
lost gain moves the slicer-limited sensitivity about dB for dB
(docs/failures/lna-package-gain-loss.md). The mixer row (signoff/mixer.toml,
the mixer fed through the package): 2.72 / 2.36 / 2.22 / 2.18 dB (tt /
ss_cold / ss_hot / ff_hot), limit +1 dB. The trim rows: below.

Retune (dev runs of bench lna at tt and ss_cold, then the four corners,
2026-12-23, Lg / Ls / Lout in nH): with the package and the first cut's
values less the bonds (5.3 / 1.0 / 4.3) S11 was -7.0 dB at tt (Zin 34 + j34
ohm): RFIN's bond adds to Lg, and the pad's 150 fF ahead of Lg turns the
real part down. 3.2 / 1.3 / 4.0 gave 25 + j0 ohm; a larger Ls raised the real
part but cost gain; Lout moves the real part too, through Cgd1 and the
cascode (Rin 30.8, 34.7 and 41.2 ohm at tt for Lout 3.8, 4.0 and 4.4 nH),
and ff_hot (cap low) sat lowest: 3.7 / 1.8 / 4.4 gave -17.9 / -21.1 / -24.4
/ -11.7 dB (tt / ss_cold / ss_hot / ff_hot). Ls then moved to its own bonds
(stability, below), which needed 4.7 / 1.9 / 4.4, the values kept.

Stability (`lnastab`): the LNA on the package as a two-port from the board's
RFIN to the tank node OUT (through a 1 nF bench DC block), both ports 50
ohm, S-parameters from two AC runs, 0.1 to 40 GHz (40 points a decade),
mu = (1 - |S11|^2)/(|S22 - D S11*| + |S12 S21|) by the post script
wurx/stability.py (scikit-rf). Three design changes came out of it in
issue 11 (a fourth, review F3's, is above):

1. Ls returned on the VSSRF bonds with the tank and the cascode gate gave
   mu_min 0.644 to 0.776 at 3.99 GHz, and shorter bonds did not help
   (docs/failures/lna-shared-ground-bond.md). Ls now returns on its own pad,
   VSSLS (two bonds): mu_min 0.9928 to 1.001 at 8.4 to 8.9 GHz.
2. G2's decap behind about 175 ohm (two res_high_po_5p73 of l = 5): a few
   thousandths on mu (0.9962 with 62 ohm, 0.9994 with 175 ohm, tt, an earlier
   tune).
3. The tank damping resistor from 1 kohm to 600 ohm (l = 1.5 um): mu_min
   from 0.994 to 1.005 at ff_hot, 1 dB less gain to OUT. Which parts of the
   die mattered was found on copies of the run's deck (ngspice direct, tt and
   ff_hot, not kept): with VSSRF's bonds near zero mu_min was 1.004, with the
   tank capacitors on an ideal ground 1.002, with the VSS bond near zero
   1.008, with no RFIN pad capacitance 1.007; moving the pad's capacitance
   to VSSRF changed nothing.

Ground inductance in issue 11 (`make bondsweep`: bench lnastab at the four
corners with each bond's self inductance swept through bench parameters,
2026-12-23, extracted lna as it was then, lossless bonds; superseded by the
sweep above):

| each VSSRF bond (three, k = 0.3) | 0.25 | 0.5 | 1 | 2 | 4 | 8 | 20 | 40 nH |
|---|---|---|---|---|---|---|---|---|
| least mu over the four corners | 1.005 | 1.005 | 1.005 | 1.004 | 1.004 | 1.004 | 1.004 | 1.004 |

| each VSSLS bond (two, k = 0.3) | 0.25 | 0.5 | 0.75 | 1 | 1.25 | 1.5 | 2 | 3 nH |
|---|---|---|---|---|---|---|---|---|
| least mu over the four corners | 0.9979 | 0.9991 | 1.002 | 1.005 | 1.006 | 1.006 | 1.006 | 1.006 |
| worst corner | ff_hot | ff_hot | ff_hot | tt, ss_hot, ff_hot | tt, ss_hot, ff_hot | ss_hot, ff_hot | ss_hot | ss_hot |

With Ls off it, the VSSRF bonds no longer set the stability: mu stays at
least 1.004 up to 40 nH a bond (the largest swept; 21 nH for the three),
since no RF current of the input loop has to leave the die through them.
The ground that counts is now VSSLS, which is part of the degeneration: mu
falls under 1 at ff_hot with VSSLS bonds of 0.5 nH or less (0.9991 at 0.5 nH,
8.9 GHz) and holds from 0.75 nH up (3 nH, the largest swept); the match was
set for 1 nH bonds and was not swept with them. (Issue 11's datasheet
bounds, each VSSLS bond 0.75 nH or more and each VSSRF bond up to 40 nH,
are replaced by the sweep above.)

## Simulated figures before the package (extracted lna and mixer, 2026-12-22)

Bench `lna` (real iref, code 8, 50 ohm source on the pin, LO static with
LOP = vdd and LON = 0, the mixer, iffilt and both ifamps as the load, review
D6) and `lnastab`, through signoff/wurx.toml, where the lna and the mixer are
the extracted layout (docs/layout.md), the rest schematic:

| corner | s11_db (worst 2.4-2.5 GHz) | nf_db (2.45 GHz, 290 K) | id_ma | Zin at 2.45 GHz | gain pin to OUT at 2.45 GHz | mu_min, 0.1-10 GHz |
|---|---|---|---|---|---|---|
| tt | -19.8 | 2.98 | 1.525 | 41.9 + j1.1 ohm | 23.8 dB | 1.013 |
| ss_cold | -14.4 | 2.94 | 1.043 | 39.1 + j9.7 ohm | 20.9 dB | 1.010 |
| ss_hot | -15.8 | 3.92 | 1.552 | 41.3 + j8.5 ohm | 21.2 dB | 1.009 |
| ff_hot | -14.7 | 2.93 | 2.184 | 41.7 - j9.6 ohm | 23.8 dB | 1.017 |

The drawn core adds 279 fF from RFG to G1 (across CB) and 66 fF from G1 to
VSS (signoff's wiring capacitance, docs/layout.md), which moved the match:
with the schematic's Lg = 6.9 nH the extracted S11 was -15.6 dB at tt and
-11.4 dB at ss_cold. Lg = 6.3 nH (a dev sweep of 6.3 and 6.6 nH on the
extracted core at the four corners; 6.3 balanced ss_cold and ff_hot) brought
it back to the figures above. On the schematic with Lg = 6.9 nH the same
bench gave -24.2 / -16.3 / -17.7 / -14.0 dB and NF 2.84 / 2.78 / 3.72 /
2.83 dB (tt / ss_cold / ss_hot / ff_hot, before the layout).

Limits: S11 <= -8 dB (stretch -10 dB), NF <= 6 dB, mu >= 1: met at all four
corners on the extracted core. NF is from .noise with the LO static, i.e. the P
switch held on: an estimate for the clocked front end (ngspice has no periodic
noise analysis). It is referred to a 290 K source (review D5): the bench takes
F_T = inoise^2/(4kT 50) with the source at the simulated temperature T and
prints F = 1 + (F_T - 1) T/290; the first cut printed F_T (3.25 dB at ss_hot
against 3.72 dB referred to 290 K on the same schematic, 3.29 dB at ss_cold
against 2.78 dB).

Stability before the package (`lnastab` as it was then): the LNA with its
four coils on an ideal die ground as a two-port between RFIN and OUT (OUT
through a 1 nF bench DC block), 0.1 to 10 GHz, both ports 50 ohm, S-parameters
from two AC runs, mu = (1 - |S11|^2)/(|S22 - D S11*| + |S12 S21|) by the
post script wurx/stability.py (scikit-rf). mu is 1.3 below 3 GHz and falls
towards 1 only as |S22| approaches 1 at 10 GHz (the tank's capacitance
shorts the output); |S12| stays under -48 dB (tt, schematic). The least value
sits at 10 GHz at every corner: 1.009 to 1.017 extracted (table), 1.012 to
1.023 on the schematic, and at the crossings in docs/crossings.md.

The current follows iref's PTAT/R current (1.05 mA at ss_cold, 2.17 mA at
ff_hot untrimmed at code 8); trim (below) centres it at 27 C.

## Trim (review D4)

I_M3 = Iu (22 + 2 code), Iu = 10.5 uA (iref's IBN_LNA; 10 uA until issue 17,
below): nominal reach 16/38 = 42% down and
14/38 = 37% up from the mid code; one step is 2/(22 + 2 code) of the current,
7.7% at code 2 where the fastest parts trim, so half a step stays under 4%.
The mid code sits about 5 % above the 1.5 mA target at tt (issue 17, below;
about 4 % in the first cut, 0.2 % with the package before the recentring),
which centres the reach on the signed untrimmed spread: the reference's current at 27 C follows
res_high_po, so parts at the res-high corners sit low and parts at the
res-low corners sit high (ss with res and cap low, a crossing, sits as high as
ff_hot: docs/crossings.md).

The first cut (commit 413e7e8: F = 16 units of 5 uA, M3 12/0.15, PMOS unit 8/1) reached
-32% / +27% against an untrimmed spread of -20% to +35% over 90 runs, and its
30-sample runs at ss_cold put the 3-sigma tail past the upward reach. Two
attempts led to the present legs, each with `signoff sim signoff/wurx.toml
trim --corner tt,ss_cold,ff_hot` (30 runs a corner):

| attempt | legs, M3, unit | reach down / up (least) | signed untrimmed at ss_cold / ff_hot (mean, sigma) | result |
|---|---|---|---|---|
| first cut | 16 + 1..8 units of 5 uA, 12/0.15, 8/1 | 31.5 / 26.8% | about -11%, 5.4% / +22%, 6.6% | 3-sigma tail at ss_cold beyond the upward reach |
| 1 | 32 + 2..16 units of 10 uA, 48/0.15, 16/2 | 31.9 / 27.1% | -11%, 4.2% / +23%, 5.5% | sigma down by a quarter; the reach unchanged, the ss tail still past it |
| 2 | 25 + 2..16 units of 10 uA, 40/0.15, 16/2 | 37.1 / 31.3% | -10%, 4.4% / +23%, 5.6% | up reach 2 points over the 3-sigma tail at ss_cold |
| 3 (kept) | 22 + 2..16 units of 10 uA, 36/0.15, 16/2 | 40.0 / 33.6% | -8%, 4.5% / +25%, 5.7% | margins near 7 and 10 points at 3 sigma |

Attempt 3 also brought code 0 of the slowest parts below half the target,
which the trim procedure's plausibility guard refused; the guard now takes
0.3 to 3 times the target (docs/failures/trim-guard-after-wider-reach.md).

Rows (`trim`, 30 runs a corner at 1.62, 1.8 and 1.98 V, 27 C, tt, ss_cold and
ff_hot): error after trim at most 3.35% (ff_hot, 1.98 V), reach at least
40.0% down and 33.6% up.

300 parts a corner, once (`make trim300`: `signoff sim ... trim --corner
ss_cold --at vdd=1.62 --samples 300` and ff_hot at 1.98 V, summarised by
`python3 -m wurx.trimlot`, the lot summary):

| lot (300 parts, 27 C) | out of span | worst residual after trim | untrimmed mean | sigma | least | greatest | margin down | margin up |
|---|---|---|---|---|---|---|---|---|
| ss_cold, 1.62 V | 0 | -2.34% | -11.55% | 4.08% | -22.46% | 0.00% | 40.0 points | 7.1 points |
| ff_hot, 1.98 V | 0 | +3.37% | +23.77% | 5.16% | +10.33% | +37.92% | 12.1 points | 44.4 points |

Run folders build/trim300/ss_cold and build/trim300/ff_hot (schematic,
2026-12-22). Over the same lots the rows' own figures: error after trim at
most 3.37%, reach at least 39.5% down and 33.1% up.

The margins are the least distance, in points of the mid-code current, by
which the reach passes what the lot's farthest part needs: both are above the
5 points the review asks for.

With the package and the switches at L = 0.3 (issue 11; `signoff sim
signoff/wurx.toml trim --corner tt,ff_hot -j 2`, 10 samples at 1.62, 1.8
and 1.98 V each, extracted lna, 2026-12-23): error after trim at most 2.81 %
(ff_hot, 1.8 V), reach at least 39.6 % down and 33.2 % up; ss_cold and the
300-sample lots were not rerun. The trim deck now includes the top's
package, die decoupling and lna_rf (wurx/trimbench.py), so ITEST is read on
the board through its bond, as the tester reads it.

Issue 17 (pending trim-centring-package): the lots rerun on the design as it
stands (`make trim300 J=2`, the lna extracted as redrawn for issues 11 and
16, the package in the deck, iref schematic, 2026-12-24) showed the slow
tail too near the upward reach: 3.72 points at ss_cold, under review D4's 5
(docs/failures/trim-centring-package.md). The mid code was recentred by the
trim unit itself: iref's IBN_LNA output XMO5 168 -> 176 um (cells/iref.spice),
Iu 10 -> about 10.5 uA. It scales the diode, every leg and G2's leg alike,
so the code law, the reach fractions, the step and the drawn array are
unchanged, and nothing in the drawn cell moved (no new extraction or LVS
needed); the trimmed current stays the 1.5 mA target. The other ways
considered: the fixed leg 22 -> 24 units (+5.3 %; the array redrawn, and the
reach's ratio I(15)/I(0) narrowed from 52/22 to 54/24: about 8.4 up and 8.6
down, an estimate from the lots' readings with two units, (I(15) - I(0))/15
of each part, added to every code), and
M3 one finger less (+12 %, too coarse). The scale was chosen from the lots'
own readings before the change: with every current times k the margins are
3.7 / 13.8 points at k = 1, 7.6 / 11.7 at 1.03, 10.0 / 10.3 at 1.05 (up at
ss_cold / down at ff_hot); W 176 is k = 1.048 by width.

Lots (300 parts, 27 C; `make trim300 J=2`, `python3 -m wurx.trimlot`):

| lot | run | out of span | worst residual after trim | untrimmed mean | sigma | least | greatest | margin down | margin up |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold, 1.62 V | before (XMO5 168) | 0 | -2.22 % | -12.84 % | 3.71 % | -23.88 % | -2.57 % | 42.8 points | 3.7 points |
| ss_cold, 1.62 V | after (XMO5 176) | 0 | -2.32 % | -8.86 % | 3.85 % | -20.35 % | +1.78 % | 38.4 points | 9.5 points |
| ff_hot, 1.98 V | before | 0 | -3.19 % | +21.64 % | 4.69 % | +7.04 % | +34.79 % | 13.8 points | 40.8 points |
| ff_hot, 1.98 V | after | 0 | +3.25 % | +27.10 % | 4.87 % | +11.90 % | +40.72 % | 10.7 points | 44.8 points |

Run folders build/trim300_before and build/trim300 (both 2026-12-24).

Rows (`signoff sim signoff/wurx.toml trim --corner tt,ss_cold,ss_hot,ff_hot
-j 2`, 10 samples at each of 1.62, 1.8 and 1.98 V, 27 C, 2026-12-24;
summaries a corner by `python3 -m wurx.trimlot` over its 30 parts; ss_hot
at 27 C is the ss_cold models, and its figures equal ss_cold's sample for
sample; before: XMO5 168, after: 176):

| corner | run | error after trim (<= 5 %) | reach down / up (>= 25 %) | signed untrimmed, mean (least to greatest) | margin down / up |
|---|---|---|---|---|---|
| tt | before | 2.25 % | 39.96 / 33.55 % | -1.50 % (-10.09 to +7.43) | 33.3 / 23.5 points |
| tt | after | 2.44 % | 39.92 / 33.51 % | +2.97 % (-6.00 to +12.26) | 29.3 / 28.2 points |
| ss_cold, ss_hot | before | 2.18 % | 40.18 / 33.81 % | -13.36 % (-20.92 to -5.59) | 46.4 / 8.6 points |
| ss_cold, ss_hot | after | 2.22 % | 40.14 / 33.77 % | -9.39 % (-17.29 to -1.30) | 41.7 / 14.1 points |
| ff_hot | before | 2.91 % | 39.73 / 33.19 % | +18.17 % (+7.83 to +29.18) | 17.4 / 41.4 points |
| ff_hot | after | 2.93 % | 39.68 / 33.14 % | +23.49 % (+12.68 to +34.95) | 14.1 / 45.3 points |

The mean untrimmed error is not brought to zero at code 8: the reach is
not symmetric about the mid code (I(0) at about 0.60 and I(15) at about 1.34
of I(8)), so the margins are balanced when the mid code sits about 5 %
above the target at tt, as the first cut set it; with the tt mean near zero
(-1.5 %, before) the ss_cold lot's slow tail was 3.7 points from the reach. The crossings are in docs/crossings.md.

Code 8 is also where the RF benches run (lna, lnastab, conv, rx, budget:
code 8 on the TRIM pins), so their untrimmed current moves with Iu: at tt
1.571 mA at code 8 (ITEST, `signoff sim signoff/wurx.toml trim --corner tt --samples 0`,
2026-12-24) against 1.503 mA (bench lna, review F3's table above), +4.5 %.
By hand, the active power at tt rises by about 0.16 mW (M1 +68 uA, the
mirror's VDD pin about +19 uA, at 1.8 V) from the 5.17 mW of the last CI
run, under the 6 mW row; gain and match at code 8 move with the current as
well. Those benches were not rerun for issue 17.

Trim switches' leakage (review E6; ngspice on a copy of the deck of
`signoff sim signoff/wurx.toml lna --corner ff_hot --schematic`, 1.98 V,
85 C, TRIM = 0000, the four bit legs' drain current into NB, 2026-12-23):
37 pA with the switches at L = 0.3, 0.18 uA with them at L = 0.15, against
309 uA in the fixed leg. The review's 6 uA for L = 0.15 was not reproduced
by this measure (the legs' own current, which the off switch starves); it
was not rerun with the review's measure.

## Not done

Runs not made for issue 17 (iref's IBN_LNA widened, the trim recentred,
2026-12-24): the benches that run at code 8 (lna, lnastab, conv, rx,
rx_offset, strong, burst, the model bench, budget), so the gain, match,
noise, stability and power figures above are those of Iu = 10 uA; startup
and settle (the LNA's current within 2 % in 3 us); x_ss_cold_hv and
x_ff_hot_lv's trim after the change (the ss_cold and ff_hot runs at 27 C).
No layout, extraction or signoff/lna.toml run was needed: the drawn cell
did not change.

Runs not made for issue 11 (the lead's CI runs them): bench rx (any corner),
supply and startup; rx_offset at ss_hot with vos = -5.5 mV was started and
did not finish within the bench's 40 minutes (signoff/pending,
rx-package-runtime); pdown at tt only (0.028 uA at 85 C, `signoff sim
signoff/wurx.toml pdown --corner tt`); the model bench at tt only; trim at
tt and ff_hot only, not the 300-sample lots; the crossing corners.

Runs not made for review F3 (the LNA's tank return and the bonds' loss,
2026-12-23): bench rx, rx_offset and their mismatch samples (the receiver
transients where the pad's ringing was once seen; bench conv at tt at 5 ps
stands in, docs/package.md); conv at the other corners; the model bench
(the sensitivity that moves with the gain: not read); trim at ss_cold and
ff_hot and the 300-part lots; trim and conv at the crossing corners (lna
and lnastab were run there: mu_min 1.052 to 1.058, docs/crossings.md);
pdown (no DC path changed). The die's substrate under the bonds (the paddle under the die,
a resistive path that would damp the whole die's motion on its bonds near
30 GHz) is not modelled, so the 30 GHz minimum is judged without it.

Rg is an estimate (no gate resistance in the model); the mismatch of the
drawn array is that of the kit's statistical model, not of the layout; the
noise contributions by device are not broken down by a committed bench (nor
is the NF the package adds, about 0.8 to 1 dB). The spirals are lumped
estimates (L, Q = 10, substrate capacitance from the kit's met5 figures),
not drawn or field-solved; the substrate between the LNA's ties (VSSRF) and
the rest of the die (VSS) is not modelled (one substrate node per cell in
the extraction). The match was not swept against the VSSLS bonds'
inductance. The bias mirror's ratio (0.72 mW at 1:4.11) was not revisited
(signoff/pending, lna-bias-ratio).
