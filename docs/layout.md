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

- **lna** (188 x 172 um, 32,276 um2). Bottom: the PMOS bias array in one
  n-well, 3 rows of 18 units plus a dummy at each row end. Left of it the
  met3 trunks that join each net's row buses, and the four TRIM inverters
  and the IBN power-down PMOS. Above it a substrate-tie rail (VSS), then the
  NMOS row: MNPD, MGPD, M5, then M3 and M4 on one diffusion, M1 (37 fingers
  of 4 um), M2 (15 fingers); above them the rails of G2, NB and ENB (met2),
  the resistors RB, R5 (two strips) and RD (res_high_po), and the MIM row:
  Cnb, Cg2, CB (57.3 um square, right above M1), Cd, Ct, Cdd. Pins, labelled on
  metal in the top cell: RFG (CB's top plate, met4), SRC (met3), D1, S2
  (met2), OUT (met3), VDD, IBN, ENB (met3 trunks), VSS (met2), TRIM0..3, ENI
  (met1).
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
  4/0.15 um source switch above it, as in the schematic. Units are placed in
  pairs that mirror through the array centre, so every leg's centroid is the
  centre; the diode (D) and the G2 leg (V), one unit each, take the central
  pair; the other pairs go in raster order to the leg furthest behind its
  share, which interleaves the legs (F fixed, B0..B3 the TRIM bits):

  ```
  F   B3  B2  B1  B0  F   B3  F   B3  B2  F   F   B3  F   B3  B2  B1  F
  B3  F   F   B3  B2  F   B3  F   D   V   F   B3  F   B2  B3  F   F   B3
  F   B1  B2  B3  F   B3  F   F   B2  B3  F   B3  F   B0  B1  B2  B3  F
  ```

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
| DRC, KLayout deck and Magic | 0 errors | 0 errors |
| LVS, netgen | match | match |
| area (CELL.area_um2) | 32,276 um2 | 1,633 um2 |
| wiring capacitance (CELL.wiring_fF) | 2,964 fF | 82.8 fF |

The lna's 2,964 fF is the sum over all its nets; most of it sits on quiet
nets: VDD-VSS 1,105 fF (n-well and buses), RFG-G1 279 fF (CB's plate edges,
in parallel with its 6.6 pF), ND-VSS 137 fF (Cdd's edges, beside its 3 pF).
On the RF nodes: G1-VSS 66 fF (mostly CB's bottom plate over the
substrate), OUT-VSS 44 fF, D1-SRC 28 fF (the two buses over M1).

Row `s11` of `signoff/lna.toml` (bench `benches/lna.sp`, extracted lna, its
neighbours as schematics) and row `mixer_gain` of `signoff/mixer.toml` (bench
`benches/mixer.sp`: the extracted mixer fed by the schematic lna with its
coils and iref, loaded by iffilt and both ifamp stages, limit +1 dB, the
budget's mixer and filter gain): their figures at every corner are those of
the clean-clone CI run in README.md.

Two things changed once the core was drawn:

- The extraction adds 279 fF from RFG to G1 and 66 fF from G1 to VSS, which
  moved the input match (S11 -11.4 dB at ss_cold with the schematic's
  Lg = 6.9 nH). Lg became 6.3 nH (docs/lna.md), which centres it again:
  -14.4 dB at worst over the four corners, extracted.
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

The planted layout fault (`tests/faults/trim_leg_via.patch`: the TRIM0 leg's
switch gates lose their via) is caught by LVS (faults check of
`signoff/lna.toml`).

Not run: mismatch of the drawn array (the schematic's trim and mismatch rows
are in `signoff/wurx.toml`), resistance extraction (capacitance only),
density and antenna rules.
