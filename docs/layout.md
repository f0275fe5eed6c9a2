# Drawn core: lna and mixer

One script, `layout/core.py` (klayout.db shapes on the kit's GDS layers; the
kit's KLayout PCell library is not installed), draws the two drawn leaves
`lna` and `mixer` into `build/gds/` (`make gds`; GDS is built, never
committed). `layout/plot.py` renders the picture below from that GDS
(`python3 layout/plot.py`). Schematics: `cells/lna.spice`, `cells/mixer.spice`,
which hold no ideal element any more (their estimated wire loads went away
once drawn).

![drawn core](img/core.png)

## Floorplan

- **lna** (188 x 172 um, 32,194 um2). Bottom: the PMOS bias array in one
  n-well, 3 rows of 19 places (54 units, 3 spare places as dummies) plus a
  dummy at each row end. Left of it the
  met3 trunks that join each net's row buses, and the four TRIM inverters
  and the IBN power-down PMOS. Above it a substrate-tie rail (VSSRF), then the
  NMOS row: MNPD, MGPD, M5, then M3 and M4 on one diffusion, M1 (37 fingers
  of 4 um), M2 (15 fingers); above them the rails of G2, NB and ENB (met2),
  the resistors RB, R5 (two strips), right of M2 the tank's RC (five
  res_high_po_5p73 of l = 0.6 side by side, bottom ends down to the VSSRF
  rail, top ends up on met3 to CTB's bottom plate) and, left of them, RG2A
  and RG2B (res_high_po_5p73, the cascode gate decap's damping), and the MIM
  row: Cnb, Cg2, CB (57.3 um square, right above M1), Cd, CTA and CTB (the
  tank capacitor's two halves, 14.67 um squares, top plates joined on met4).
  Since review F3 RC and CTB replace the damping leg RD (res_high_po_1p41)
  and Cdd (38.58 um MIM); the PMOS array now sets the cell's width. RC's
  strips are l = 0.6, not 0.5: Magic takes 0.08 um of each end of the body
  as contact and reads l = 0.5 as 0.34 um, under its 0.35 um minimum
  (P+ poly.1a), a DRC error in the first draw. Pins, labelled on
  metal in the top cell: RFG (CB's top plate, met4), SRC (met3), D1, S2
  (met2), OUT (met3), VDD, IBN, ENB (met3 trunks), VSSRF (met2), TRIM0..3,
  ENI (met1). The cell's one ground is VSSRF, the LNA's RF ground pin (review
  E1): every substrate tie in the cell is on it (the substrate under the
  cell is one node in Magic's extraction, no deep n-well), so every NMOS
  source and body, resistor body and MIM bottom plate that was VSS is VSSRF.
- **mixer** (43 x 38 um, 1,633 um2). The two switches on one diffusion,
  Cc below them, the bias divider (10 + 2 strips of res_high_po_0p35) beside
  Cc, the power-down PMOS at its foot. Since review E3 (layout/core.py
  fast_copy) the fast-settle copy of the divider to the right: SFE and the
  READY inverter's PMOS in the power-down PMOS's nwell, the inverter's NMOS,
  MFM and a substrate tie beside it, R1FA, R1FB and R2F (three strips)
  above SFE; RFM on met3, READY labelled on met3; area 2,657.6 um2 (signoff's
  figure, `signoff run signoff/mixer.toml --only drc,lvs`, DRC and LVS
  passed, 2026-12-23).

## Matching and RF choices

- M1: 37 fingers of 4 x 0.15 um, gate bars (poly, li, met1) at both ends
  joined beside the device, so each finger is fed from both ends; source and
  drain buses on met2 over the fingers. CB's bottom plate (G1, met3) comes
  straight down to the gate strap; Cd sits beside CB, its top plate on G1
  and its bottom plate on SRC.
- M3 and M4 share one diffusion (M3's last strip is M4's source, Y), with a
  dummy gate at each end tied to the strip beside it; they sit next to M1
  with the same finger (4 x 0.15 um), so M3 and M1 see the same gate length
  and finger edges.
- PMOS mirror: every unit is 16/2 um in two 8 um fingers with its own
  4/0.3 um source switch above it (L = 0.3 by the project's leakage rule,
  review E6), as in the schematic. The array has an odd number of columns
  (19) and rows (3), so it has a centre place: the diode (D, one unit, the
  mirror's input) sits on it. Every other leg but V takes pairs of units that
  mirror through the centre, so its centroid is the centre too; the G2 leg
  (V, one unit, which only sets a bias voltage) takes the place beside the
  diode, one pitch (5.8 um) off, its mirror place a dummy. The other pairs
  go in raster order to the leg furthest behind its share, which interleaves
  the legs (F fixed, B0..B3 the TRIM bits, `.` a dummy):

  ```
  F   B3  B2  B1  B0  F   B3  F   B3  B2  F   F   B3  F   B3  B2  B1  F   B3
  F   F   B3  B2  F   B3  F   .   V   D   .   .   F   B3  F   B2  B3  F   F
  B3  F   B1  B2  B3  F   B3  F   F   B2  B3  F   B3  F   B0  B1  B2  B3  F
  ```

  The script checks it (layout/core.py, centroid()); the three rows have the
  same height (22.7 um) and the well-tie columns sit in gaps that mirror
  through the centre column, so the centre place is the array's centre in
  both directions. Before issue 11 the array had 18 columns, no centre
  place, and the diode sat 3.9 um off the centre (the review's minor list, after E6).

  Dummy units (every terminal on VDD) close each row; n-well ties run in
  columns every three units, placed symmetrically (Magic's LU.3 asks for a
  tie within 15 um of every p-diffusion). Unit counts are variables at the
  top of the script (N_FIXED, N_BITS, ROWS, M3_NF, M4_NF).
- mixer: the two switches share the RFM strip and are mirrored about the
  vertical axis through it (IFP | LOP | RFM | LON | IFN), with their gate
  heads, IF taps and substrate ties mirrored too; Cc's bottom plate (RFM)
  meets the middle strip on that axis.

## Results (extracted, `signoff run`)

Commands: `make gds`, then `signoff run signoff/lna.toml -j 2` and
`signoff run signoff/mixer.toml -j 2`.

| check | lna | mixer |
|---|---|---|
| DRC, KLayout sky130A_mr.drc and Magic (signoff) | 0 errors | 0 errors |
| licon.15, KLayout sky130A.lydrc with FEOL on (`make lydrc`, below) | 0 | 0 |
| LVS, netgen | match | match |
| area (CELL.area_um2) | 32,194 um2 | 1,633 um2 |
| wiring capacitance (CELL.wiring_fF) | 2,951 fF | 82.8 fF |

The lna column is `signoff run signoff/lna.toml -j 2` on the lna as redrawn
for review F3 (the tank's RC and CTB, 2026-12-23): SIGNOFF PASS, DRC and
LVS clean, row s11 -11.06 dB at worst (ff_hot), the planted fault
trim_leg_via caught by LVS. The mixer column is the last full `signoff run`
before issue 11. Issue 11's redraw of the lna, for the record: the lna as
redrawn for issue 11 (VSSRF, RG2A/B, RD 1.5 um, switches at L = 0.3, wide RF
wires, the 19-column array) was checked with `signoff run signoff/lna.toml
--only drc,lvs` (2026-12-23): DRC passed (KLayout and Magic), LVS matched,
area 32,276 um2 (then the caps row set the width, Cdd at its right end).

signoff's DRC runs the kit's `sky130A_mr.drc`, which has no rule licon.15
(npc encloses every poly licon by at least 0.10 um). The kit's other deck,
`sky130A.lydrc`, has it in its FEOL group, which that deck leaves off. `make
lydrc` runs a copy of it in build/drc/ with that group on, on the drawn GDS
of both cells, and prints each rule's count. Run on 2026-12-26 on the
drawing as committed, it finds no licon.15 in lna or mixer: every gate bar's
npc is drawn 0.10 um above and below its licon row and 0.18 um or more past
its ends (layout/core.py, `mos`). The same run counts, in rules not
examined: licon.7 (34 in lna, 30 in mixer), capm.6 (1, lna), m3.3ab (6 lna,
1 mixer) and m4.5ab (4, lna); sky130A_mr.drc and Magic report none of them.
`make lydrc` is outside CI.

The lna's capacitance in Magic's netlist (build/extracted/lna.spice,
`make extract`, 2026-12-23, as redrawn for review F3) sums to 2,951 fF over
all its nets; most of it sits on quiet nets: VDD-VSSRF 1,163 fF (n-well and
buses), RFG-G1 279 fF (counted twice over the MIM, below). On the RF nodes:
G1-VSSRF 67 fF (mostly CB's bottom plate over the substrate), OUT-VSSRF
27 fF, OUT-CTB 19 fF (CTB's overlap, below), CTB-VSSRF 17 fF (its bottom
plate and the RC strips), D1-SRC 28 fF (the two buses over M1), SRC-VSSRF
11 fF. The 1,163 fF from VDD to VSSRF is what set the LNA's 8.4 GHz weak
mode (docs/failures/lna-tank-return-undamped.md).

Row `s11` of `signoff/lna.toml` (bench `benches/lna.sp`: the package, the
extracted lna with its on-chip coils, its neighbours as schematics; figures
in docs/lna.md) and row `mixer_gain` of `signoff/mixer.toml` (bench
`benches/mixer.sp`: the extracted mixer fed through the package by the
schematic lna with its on-chip coils and iref, loaded by iffilt and the IF
stages, limit +1 dB, the budget's mixer and filter gain). With the package
(`signoff sim signoff/mixer.toml mixer --corner tt,ss_cold,ss_hot,ff_hot
-j 2`, extracted mixer, 2026-12-23): 2.72 / 2.36 / 2.22 / 2.18 dB (tt /
ss_cold / ss_hot / ff_hot); after review F3 (the bonds' ladder and the
LNA's tank with CTB behind RC, the same command at the bench's committed
10 ps step, 2026-12-23): 1.94 / 2.16 / 1.80 / 1.82 dB, met, 0.2 to 0.8 dB
lower (not broken down).

Two things changed once the core was drawn:

- The extraction adds 279 fF from RFG to G1 and 66 fF from G1 to VSS, which
  moved the input match (S11 -11.4 dB at ss_cold with the schematic's
  Lg = 6.9 nH). Lg became 6.3 nH (docs/lna.md), which centres it again:
  -14.4 dB at worst over the four corners, extracted (before the package;
  with it the coils were retuned again, docs/lna.md).
- The mixer row first read -0.42 to -0.82 dB: the real ifamp input loaded
  the held filter. The filter's R went from 4 to 1 kohm, and later the first
  ifamp's bias resistor to 100 kohm (docs/failures/mixer-ifamp-input-load.md).

Inside the receiver (signoff/wurx.toml) the drawn cells are simulated from
Magic's extraction with their parallel fingers merged into one device each
(`make extract`: `signoff extract`, then layout/merge.py): every extracted
capacitance is kept and the shorted dummies are left out, as LVS leaves
them out. Magic writes one device a finger, about 290 in the lna against 41
merged, and a transient of the receiver ran three times slower for it:
bench conv at tt took 4 min 11 s with Magic's netlist and 1 min 25 s merged,
with gains of 49.055 and 49.034 dB (`signoff sim` of conv at tt with each
netlist, 2026-12-22). signoff requires that a netlist given so matches the
schematic and holds at least half of Magic's capacitance (`signoff help
drawn`).

## RF wires (issue 11)

The RF feeds are drawn wide, since the extraction is capacitance only and
leaves their resistance unseen (review, minor list). Series resistance
estimated from the script's own geometry with the kit's sheet resistance
of met3 and met4 (0.047 ohm/sq; Magic's sky130A tech, `resist`):

| wire | as drawn | length / width | squares | R now | R before (width) |
|---|---|---|---|---|---|
| G1: CB's bottom plate down to M1's gate strap (met3) | 2.5 um wide | 38.5 / 2.5 um | 15.4 | 0.72 ohm | 3.6 ohm (0.5 um) |
| OUT: M2's drain bus up (met3) and on to CTA's top plate (met4), CTB's joined to it (met4, 4 um) | 2 um | 7.5 + 40 / 2 um | 23.9 | 1.1 ohm | 3.7 ohm (0.6 um) |
| CTB to RC (met3, review F3) | 1 um | 26 / 1 um | 26 | 1.2 ohm, in series with RC's 21 ohm | - |
| SRC: M1's source bus to Cd's bottom plate (met3; Cd's current only, Ls takes the SRC pin beside M1) | 2 um | 59 / 2 um | 29.7 | 1.4 ohm | 4.6 ohm (0.6 um) |

Not changed: M1's gate poly (37 fingers of 4 um contacted at both ends,
about 2.9 ohm by eq. 5 of docs/lna.md) and the met2 buses over M1 and M2
(1.2 um wide, 18 to 26 um long, under 1 ohm). The resistances are estimates
from the drawing, not extracted: the RF benches do not see them.

## MIM capacitors: met4 over met3 counted twice

Magic's netlist puts a capacitance from each MIM's top plate (met4) to its
bottom plate (met3) over the whole top plate: 279 fF across CB (RFG to G1),
49 fF across Cg2 (G2C to VSSRF), 19 fF across CTB (OUT to CTB) and about
18 fF of the 27 fF from OUT to VSSRF across CTA (build/extracted/lna.spice,
`make extract`, 2026-12-23, as redrawn for review F3; before it 137 fF
across Cdd and about 35 fF across the whole Ct). It is Magic's met4-over-met3 overlap figure,
84.03 aF/um2 (sky130A.tech, `defaultoverlap allm4 metal4 allm3 metal3`),
times the met4 area: 56.9 x 56.9 um over CB gives 272 fF plus its fringe.
The kit's model of cap_mim_m3_1 is 2 fF/um2 times the capm area and nothing
else (models_capacitors.spice, sw_cap_mim_ca), i.e. the capacitance between
the capm plate and met3. Inside the capm footprint the capm plate, tied to
met4 by the via3 array, lies between met4 and met3 and screens them, so the
met4-to-met3 overlap there does not exist as a separate capacitance: the
extraction counts about 4.2 % of every MIM twice (84 aF against 2 fF a um2).
Only the fringe at the plates' edges is real (a few fF). The effect on the
LNA is small (CB 6.9 pF against 6.6 pF in series with the 0.5 pF input;
about 35 fF, 3.5 %, on the 1 pF tank: the tank's centre some 1.7 % high on
silicon against the simulation); the match and tank were set on the
extraction as it is. Listed in signoff/pending (mim-overlap-extraction,
a 'tool:' item): the extraction signoff runs counts the MIM's met4-met3
overlap twice (about 0.084 fF/um2, 279 fF over CB).

The planted layout fault (`tests/faults/trim_leg_via.patch`: the TRIM0 leg's
switch gates lose their via) is caught by LVS (faults check of
`signoff/lna.toml`).

Not run: mismatch of the drawn array (the schematic's trim and mismatch rows
are in `signoff/wurx.toml`), resistance extraction (capacitance only),
density and antenna rules.
