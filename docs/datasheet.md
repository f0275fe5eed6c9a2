# wurx: 2.45 GHz wake-up receiver macro, datasheet

SKY130, transistor level. Every figure on this page names the bench and run
that made it and says whether the lna and mixer were the extracted layout or
the schematic; each comes from a bench or make target committed in this
repository. The rows of the specification are in "Rows", filled from the
clean-clone CI run.

## What the macro is

`wurx` is a transistor-level hard macro for a wireless microcontroller: an
on-off-keyed 2.45 GHz burst at the antenna pin RFIN becomes a logic wake flag,
FLAG, with at least 30 dB of RF-to-IF conversion gain, settled within 3 us of
enable so that the MCU can duty-cycle it. A cascode LNA with inductive source
degeneration, a capacitor Cd across the input device's Cgs and an interstage
coil La feeds a single-balanced passive NMOS mixer, driven by a differential
square LO from outside the macro (LOP, LON), and an RC filter that holds each
half cycle's average; three AC-coupled, resistively loaded differential pairs
amplify the 20 MHz IF (2.45 GHz LO, 2.43 GHz tone), the last limiting; a
source-follower squaring envelope detector with a replica threshold and a
hysteretic comparator make FLAG. A beta-multiplier current reference with
start-up biases every block and feeds the LNA bias mirror through
binary-weighted 4-bit trim legs set by pins (TRIM3..TRIM0); its ready timer
holds FLAG low for 2 to 3 us after enable. The LNA (with its bias mirror and
trim legs) and the mixer switches are the drawn core (layout/core.py,
docs/layout.md); the other blocks are schematics. The four coils are on-chip
spirals, lumped models (Q = 10, with their substrate capacitance) outside
the drawn core; every receiver figure is taken with a QFN package model
between the board and the die (below, "Operating conditions"). An I/Q channel and an on-chip
duty-cycle sequencer are later work.

```
 RFIN ─Lg─┬─[lna: CB─M1(+Cd) ─La─ M2]─Lout─ITEST (LNA supply, = VDD in use)
          Ls           │ out                          LOP/LON (0..vdd square)
          ┴            └─Cc─[mixer: 2 NMOS switches]─IF±─[iffilt RC, held]─[ifamp]─[ifamp]─[ifamp, limits]─IFO±
 EN ─[iref: beta multiplier (weak inv.), start-up, EN/ENB, ready timer]─ Iu ─[lna: M3 mirror, 4-bit trim legs]
 TRIM[3:0] ─────────────────────────────────────────────────────────────────┘
 IFO± ─[envdet: SF squaring detector + replica threshold, FLAG-switched hysteresis]─ DET, THR ─[cmp]─ FLAG
```

Netlists (cells/wurx.spice): `wurx_die` is the macro on the die (its pads
VDD, VSS, VSSRF, VSSLS, ITEST and RFIN, the on-chip nets LOP, LON, EN,
TRIM3..TRIM0 and FLAG, the coils as spirals in `lna_rf`, the damped on-die
decoupling `die_decap`); `wurx` is the receiver as the board sees it, the
package (cells/package.spice) and `wurx_die`, `.subckt wurx VDD VSS ITEST
RFIN LOP LON EN TRIM3 TRIM2 TRIM1 TRIM0 FLAG VSSD`, where VSSD is the die's
VSS, the reference of the on-chip nets for a bench's LO, enable and FLAG
load. Leaf blocks in cells/.

## Pins

| pin | direction | domain | job |
|---|---|---|---|
| VDD | supply | VDD | the only supply, 1.62 to 1.98 V |
| VSS | supply | VDD (ground) | ground of every block but the LNA's RF parts; one bond |
| VSSRF | supply | RF ground | the LNA's own ground: its substrate ties, bias, cascode gate decap, tank capacitors and ITEST's decap; three down-bonds (review E1) |
| VSSLS | supply | RF ground | the return of Ls, M1's source coil; two down-bonds of its own, part of the source degeneration (review E1) |
| ITEST | supply / test | VDD | the LNA stack's own supply, the top of Lout. Tied to VDD in use. On the tester held at VDD while its current, the LNA input device M1's own drain current, is read for trim (below). Counted in active and power-down current |
| RFIN | in | RF | antenna pin, 50 ohm source, through its bond to the pad (pad and ESD capacitance); the spiral Lg in series on the die (outside the drawn core), then DC-blocked inside `lna` by CB (6.6 pF) |
| LOP, LON | in | logic (2.45 GHz LO) | differential square LO, 0 to VDD, driving the two mixer switches' gates; its drive current is not counted in active power. It must be running when EN rises, as in bench rx. An LO started after READY, or held with LOP high until READY, gives a false FLAG pulse |
| EN | in | logic | high: active. Low: power-down, every bias path cut, every gate tied, FLAG low |
| TRIM3..TRIM0 | in | logic | static LNA bias code, 0 to 15, TRIM3 the most significant bit; code 8 is the untrimmed mid code. The mirror gives I_M3 = Iu (22 + 2 code), Iu = 10.5 uA (10 uA until issue 17), so the LNA current rises with the code |
| FLAG | out | logic | wake flag, rail to rail, drives 50 fF; low in power-down and until the reference's ready timer releases it, 2 to 3 us after EN rises |

## Operating conditions

Supply and temperature: VDD 1.62 to 1.98 V, -40 to 85 C. The corners of the
specification (signoff/wurx.limits.toml, locked):

| corner | process | VDD | temperature | res_high_po, MIM |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -40 C | high |
| ss_hot | ss | 1.62 V | 85 C | high |
| ff_hot | ff | 1.98 V | 85 C | low |

The crossings that these ranges allow (slow and cold at high supply, fast and
hot at low supply, passives against transistors) were run once outside CI
(`make crossings`, docs/crossings.md).

The pins as the receiver's benches drive them (benches/rx_body.inc, shared
by `rx` and `rx_offset`; `lna`, `lnastab`, `conv`, `pdown` and `trim` hold
the LO static or leave it out as their headers say):

| pin | drive |
|---|---|
| VDD, ITEST | one supply; ITEST tied to VDD through the bench's 0 V ammeter |
| RFIN | 50 ohm source; in `rx` a 2.43 GHz tone of -45 dBm, keyed 300 ns on and 300 ns off with 2 ns envelope edges (a -10 dBm tone in the own rows of review D1) |
| LOP, LON | complementary 2.45 GHz squares, 0 to VDD, each through 50 ohm, 50 ps rise and fall |
| EN | 0 to VDD step with a 1 ns edge through 100 ohm, rising at 0.1 us |
| TRIM3..TRIM0 | static, code 8 (1000) in every bench but `trim` |
| FLAG | 50 fF load |

Coils. The four coils are on-chip spirals in `lna_rf` (cells/wurx.spice), the
lumped model `spiral` (cells/coil.spice): L in series with R = 2 pi (2.45 GHz)
L / 10, that is Q = 10 at 2.45 GHz, the same R at DC (a 6 um track of met5
with met4 strapped under it), and about 44 fF/nH to the substrate (VSSRF),
half at each end. Every figure of the receiver holds
for these values (retuned with the package, review E2, and for gain, review
F4, issue 17; docs/lna.md; the Rows below are the clean-clone CI run's,
before that retune):

| coil | between | L | job |
|---|---|---|---|
| Lg | the RFIN pad and the LNA input RFG | 4.5 nH | gate coil: with RFIN's bond, Lg + Ls + the bonds resonate with the input capacitance |
| Ls | M1's source SRC and VSSLS | 1.8 nH | source degeneration, with the VSSLS bonds (0.65 nH): gm1 Ls/Ct sets the 50 ohm real part |
| La | M1's drain D1 and M2's source S2 | 8.0 nH | interstage coil between the common-source and common-gate devices (8 nH for gain, review F4) |
| Lout | the LNA output OUT and ITEST | 4.3 nH | output tank; its top is ITEST |

Package (review E2; cells/package.spice, docs/package.md). Every RF and
receiver bench carries a QFN package model between the board (the bench's
sources) and the die's pads, outside the IP (ideal L, R and C). The values
are typical QFN figures, not a vendor's data; the figures on this page hold
for a package within them.

| part | value | reason |
|---|---|---|
| bond wire (RFIN, VDD, VSS, ITEST: one each) | 1 nH with its skin-effect loss | a 25 um gold wire about 1 mm long with the lead's share, about 1 nH/mm |
| bond loss | a three-section R-L ladder in series with each bond, R rising as sqrt(f): 0.050 ohm at DC, 0.21 ohm at 2.45 GHz, 0.39 ohm at 8.44 GHz, 0.82 ohm at 40 GHz | skin effect of 1 mm of 25 um gold and the QFN lead, fitted from 1 to 40 GHz within 1.25 % (docs/package.md; review F3, docs/failures/package-bond-loss.md) |
| RFIN pad | 50 fF to VSS | a 60 x 60 um top-metal pad over the substrate |
| RFIN ESD | 100 fF: 50 fF to VSS, 50 fF to VDD | a signal pad's diode pair |
| ITEST pad and ESD | as RFIN | ITEST is an ordinary pad, tied to VDD on the board in use |
| VDD pad | 50 fF to VSS | as RFIN's pad |
| VSSRF (the LNA's RF ground: tank capacitors, cascode gate decap, ITEST decap, the LNA's substrate ties) | three down-bonds to the exposed paddle, 1 nH each with its loss, k = 0.3 between them: 0.53 nH together | several bonds in parallel keep the LNA's ground apart from the macro's VSS and low in inductance; neighbouring bonds couple, so three give 0.53 nH, not 0.33 nH |
| VSSLS (Ls's return) | two down-bonds, 1 nH each with its loss, k = 0.3: 0.65 nH together, part of the source degeneration | the input loop's current must not share the VSSRF bonds: shared, mu fell to 0.66 at 4 GHz (docs/failures/lna-shared-ground-bond.md) |
| coils | none on the board | Lg, Ls, La and Lout are on-chip spirals (Q = 10, met4 strapped under met5, with their substrate capacitance, about 44 fF/nH, half at each end); with Lg on the die the RFIN pad's capacitance sits ahead of Lg, where it costs little (review E2) |

LO, EN, TRIM3..TRIM0 and FLAG are on-chip nets of the MCU: no pads, no bonds;
a bench drives and loads them on the die's VSS (VSSD).

On the die, kit parts in the top netlist (`die_decap` in cells/wurx.spice):
VDD to VSS 10 pF of MIM, and 40 pF behind about 13 ohm (eight res_high_po
in parallel) to damp the 1.1 GHz resonance of the 10 pF with the two 1 nH
bonds (Z0 = 14 ohm); ITEST to VSSRF the same, so the tank's top (Lout) is at
RF ground on the die (6.5 ohm at 2.45 GHz against Lout's 66 ohm), its
1.3 GHz resonance with the ITEST and VSSRF bonds damped the same way.
Bench `decap` (`signoff sim signoff/notes/wurx-notes.toml decap --corner
tt,ss_cold,ss_hot,ff_hot`, 2026-12-23, bonds with their skin-effect ladder:
the package and die_decap alone, an AC current between the pads): the
largest |Z| from 10 MHz to 10 GHz is 13.5 to 15.7 ohm at 0.83 to 0.95 GHz
from VDD to VSS and 12.8 to 15.5 ohm at 1.10 GHz from ITEST to VSSRF, and
ITEST to VSSRF is 6.8 to 7.5 ohm at 2.40 GHz. Without the damped legs (a copy of that deck at tt with
the 1 kohm then across each bond, not kept) the
peaks were 306 ohm at 1.15 GHz and 268 ohm at 1.32 GHz.

Ground inductance and stability (`make bondsweep` with widened values and
its ends by `signoff sim ... lnastab --at`, bench lnastab at the four
corners, extracted lna as redrawn for review F3, bonds with their
skin-effect loss, 2026-12-23; docs/package.md, docs/lna.md): mu >= 1 from
0.1 to 40 GHz holds with each VSSRF bond anywhere from 0.03 to 100 nH (least
mu 1.040) and each VSSLS bond anywhere from 0.01 to 10 nH (least mu 1.021),
the sweeps' ends: no bound was found. With the package as modelled (1 nH
bonds) mu_min is 1.054 to 1.056; mu stays at 1.05 or more only with each
VSSRF bond from 0.1 to 1 nH and each VSSLS bond from 1 to 1.25 nH. The input
match was set with 1 nH VSSLS bonds and was not swept with them: a package
with other VSSLS bonds needs Ls retuned.

Current budget: each block's supply current, the receiver enabled, idle and
settled (mean of 3.6 to 4.0 us after EN), code 8, LO static (bench `budget`,
`make notes`: `signoff sim signoff/notes/wurx-notes.toml budget --corner
tt,ss_cold,ss_hot,ff_hot`, 2026-12-23, lna and mixer extracted, the other blocks schematic, each
block on its own ammeter; the blocks' sum matches the whole die on its own
supply to within 0.001 %):

| block | tt | ss_cold | ss_hot | ff_hot (the largest) |
|---|---|---|---|---|
| iref (reference, start-up, timer, supply-good) | 62.5 uA | 45.3 | 62.1 | 83.7 |
| lna: bias mirror, trim legs, cascode bias (VDD pin) | 400.2 uA | 276.2 | 414.8 | 553.0 |
| lna: the stack, M1's current (ITEST) | 1503.5 uA | 1036.9 | 1538.9 | 2140.5 |
| mixer: bias divider and its fast-settle copy | 29.7 uA | 24.9 | 23.4 | 35.8 |
| ifamp, first / middle / limiting | 264.8 / 264.7 / 264.9 uA | 190.7 / 190.4 / 190.5 | 272.1 / 272.1 / 272.3 | 357.5 / 357.5 / 357.7 |
| envdet | 30.3 uA | 21.4 | 30.4 | 41.2 |
| cmp | 42.0 uA | 27.3 | 41.0 | 62.7 |
| total | 2862.5 uA, 5.15 mW | 2003.6 uA, 3.25 mW | 2927.0 uA, 4.74 mW | 3989.8 uA, 7.90 mW |

Active power is a row at tt only (at most 6 mW); the LO's drive is not
counted. The LNA's stack and its bias mirror are two thirds of it; the
mirror's ratio (1:4.11) was not revisited (pending lna-bias-ratio).

## Trim procedure (tester)

The procedure is product code, wurx/trim.py (`trim.search`); the trim bench
wurx/trimbench.py runs it against ngspice. It trims at 27 C.

1. Reading ITEST. With EN high and RFIN terminated in 50 ohm (the trim
   bench: iref and lna with the four coils), the tester holds ITEST at VDD
   and reads its current. The LNA stack is supplied through Lout from
   ITEST alone (the tank's capacitors, one of them behind its damping
   resistor, pass no DC), so the reading is M1's own drain current: mirror
   mismatch, the DC drop in Ls and the M3-to-M1 ratio are inside the loop. The target
   is the designed mid-code bias, 1.5 mA. Each reading carries the code
   echoed by the measurement that made it (the trim bench decodes it from
   the TRIM pin voltages of the same operating point).
2. Plausibility guard. A reading is refused, and the part rejected, when its
   echoed code is not the code set, when it is not a finite number, when it
   lies outside 0.3 to 3 times the target, or when it equals the reading
   before it (a stale measurement).
3. Span. Codes 0 and 15 are read first. If I(15) is not above I(0) the trim
   fails ("current does not rise with the code"); if the target lies outside
   I(0) to I(15) it fails "out of span".
4. Binary search. The span [lo, hi] with I(lo) <= target <= I(hi) is halved
   until lo and hi are adjacent codes; the nearer of the two is kept, so the
   residual is at most half a step (one step is 2/(22 + 2 code) of the
   current: 7.7 % at code 2, where the fastest parts trim). At most six codes
   are read.
5. Report. A trim returns the code, its current, the target, the signed
   residual (current - target)/target and every reading in the order read;
   a failed trim raises TrimError with its reason and never passes the part.
   Over a lot, the worst residual is the one of largest magnitude, with its
   sign (equal magnitudes of opposite sign give the positive one, whatever
   the order). The code found is held on TRIM3..TRIM0 in use.

The trim bench's rows, from the clean-clone CI run of commit 56d9dd1,
2026-12-24 (`signoff run signoff/wurx.toml`, as README.md gives them; bench
`trim`, lna extracted, iref schematic; tt, ss_cold and ff_hot at 1.62, 1.8
and 1.98 V, 27 C, 10 mismatch samples each: 90 runs):

| row | limit | worst (where) |
|---|---|---|
| LNA bias after trim, 27 C (trim.error_pct) | at most 5 % | 2.90 % (ff_hot, 1.98 V) |
| trim reach down / up (trim.span_down_pct, span_up_pct) | at least 25 % | 39.4 % / 32.7 % (ff_hot, 1.62 V) |
| untrimmed spread / trimmed drift -40 to 85 C (reported) | none | 0.47 to 33.4 % / 19.4 to 22.9 % |

The trimmed bias is set at 27 C only: over -40 to 85 C it moves by the drift
above (the reference's current follows PTAT/R). Lots of 300 parts at ss_cold
(1.62 V) and ff_hot (1.98 V), `make trim300`, are in docs/lna.md: none out
of span; rerun for issue 17 (2026-12-24, lna extracted, iref schematic), where
iref's LNA unit was widened to recentre the mid code: the reach passes the
lots' farthest parts by 9.5 points up (ss_cold) and 10.7 down (ff_hot),
3.7 and 13.8 before. The rows above are after that change.

## Rows

Every row of the specification and the project's own, from one run:
`.ci/run` on a clean clone of commit 56d9dd1, 2026-12-24, empty HOME, a copy
of the lock beside it (`signoff run` on signoff/lna.toml, mixer.toml and
wurx.toml, each ending SIGNOFF PASS; 125 tests passed; the five faults of
wurx and the layout fault of lna caught; 92 min 22 s with four to six other
ngspice runs sharing the machine, 444 core-minutes of CPU: pending ci-time).
The chain is that of issue 17 (review F4's LNA coils on strapped spirals,
the trim unit at 10.5 uA, the middle IF pair at L = 0.25, on issue 16's
package with skin-effect bonds, the LNA tank's damped return, the
AC-coupled detector and the NMOS fast-settle switches). The tables are
signoff's spec/table.md of that run, copied as it wrote them: "Where" is the
corner (and parameter or mismatch sample) of the worst value. In
signoff/wurx.toml the lna and mixer are their extracted layout and the other
blocks schematics (signoff's status says "on the schematic" for such rows);
the model rows are the Python model's figures (docs/model.md). The
rx-length figures come from benches converged in their step
(docs/convergence.md); bench burst runs at a 5 ps largest step since
issue 17.

signoff/wurx.toml (the receiver):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Flag delay after each on and off edge of the keyed tone, worst edge, typical | at most 200 | 109.43 | ns | tt | 109.43 | 109.43 | met on the schematic |
| Flag delay after each on and off edge of the keyed tone, worst edge | at most 200 | 139.54 | ns | ss_hot | 91.228 | 139.54 | met on the schematic |
| Flag delay after each edge, worst edge, over mismatch at typical | at most 200 | 114.4 | ns | tt sample 3 | 107.43 | 114.4 | met on the schematic |
| Flag edges over the whole run, power-down and start-up included, beyond one for each tone edge, typical | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Flag edges over the whole run, power-down and start-up included, beyond one for each tone edge | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Flag edges over the whole run beyond one for each tone edge, over mismatch at typical | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| LNA drain current 3 us after enable, distance from final | at most 2 | 0.1438 | % | ss_cold | 0.0026691 | 0.1438 | met on the schematic |
| IF common mode 3 us after enable, distance from final | at most 2 | 0.069192 | % | ss_cold | 0.013747 | 0.069192 | met on the schematic |
| Detector baseline 3 us after enable, distance from final | at most 2 | 0.025792 | % | ss_cold | 0.0014843 | 0.025792 | met on the schematic |
| Active power from the supply, LO drive excluded | at most 6 | 5.3083 | mW | tt | 5.3083 | 5.3083 | met on the schematic |
| Supply current with enable low, at 85 C | at most 1 | 0.20262 | uA | ff_hot temp=85 | 0.005544 | 0.20262 | met on the schematic |
| LNA input reflection, worst from 2.4 to 2.5 GHz | at most -8 | -11.22 | dB | ff_hot | -17.256 | -11.22 | met on the schematic |
| LNA input reflection, worst from 2.4 to 2.5 GHz (stretch) | at most -10 | -11.22 | dB | ff_hot | -17.256 | -11.22 | met on the schematic (stretch) |
| LNA noise figure at 2.45 GHz, from .noise | at most 6 | 5.2038 | dB | ss_hot | 3.8448 | 5.2038 | met on the schematic |
| Conversion voltage gain, RF pin to differential IF at 20 MHz | at least 30 | 60.933 | dB | ss_cold | 60.933 | 64.988 | met on the schematic |
| LNA bias distance from target after trim, 27 C | at most 5 | 2.895 | % | ff_hot temp=27 vdd=1.98 sample 1 | 0.02 | 2.895 | met on the schematic |
| Trim reach below the mid code, share of the mid-code current | at least 25 | 39.42 | % | ff_hot temp=27 vdd=1.62 sample 5 | 39.42 | 41.06 | met on the schematic |
| Trim reach above the mid code, share of the mid-code current | at least 25 | 32.72 | % | ff_hot temp=27 vdd=1.62 sample 3 | 32.72 | 35.26 | met on the schematic |
| LNA bias distance from target at the mid code, untrimmed (reported) | no limit | 4.257 | % | tt temp=27 vdd=1.62 sample 1 | 0.472 | 33.42 | measured on the schematic (stretch) |
| Trimmed LNA bias, largest move from its 27 C value over -40 to 85 C (reported) | no limit | 20.32 | % | tt temp=27 vdd=1.62 sample 1 | 19.4 | 22.9 | measured on the schematic (stretch) |
| Reference current 3 us after supply and enable are up, distance from final, slow ramp and enable step | at most 2 | 0.039347 | % | ss_cold | 0.0083832 | 0.039347 | met on the schematic |
| Magnitude of model minus transistor conversion gain at the same corner | at most 1.5 | 0.64774 | dB | tt | 0.38107 | 0.64774 | met on the schematic |
| Model sensitivity for miss and false-wake rates of 1e-3 at 250 kb/s, noise estimated from .noise (stretch) | at most -65 | -65.8 | dBm | ff_hot | -66.9 | -65.8 | met on the schematic (stretch) |
| READY, which releases FLAG, at most 3 us after enable at every corner (second review, case 1) | at most 3 | 2.8673 | us | ss_hot | 2.1831 | 2.8673 | met on the schematic |
| LNA with its on-chip coils on the package (bonds, pads, ESD, die decoupling) as a two-port from the board's RFIN to the tank node: least stability factor mu from 0.1 to 40 GHz, every corner (review E1) | at least 1 | 1.055 |  | ss_hot | 1.055 | 1.064 | met on the schematic |
| Flag delay after each on and off edge of three bursts of a -10 dBm keyed tone, worst edge, the enabled receiver (review D1) | at most 200 | 182.59 | ns | ss_hot | 97.157 | 182.59 | met on the schematic |
| Flag edges beyond one for each tone edge over three bursts of a -10 dBm keyed tone and their rest, the enabled receiver (review D1); the start-up before any tone is rx's (rows quiet, quiet_typical) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Flag delay after each edge, worst edge, with the 3-sigma slicer offset applied at THR in each direction (three bursts each), the enabled receiver, ss_hot (second review C2) | at most 200 | 156.51 | ns | ss_hot vos=0.0064 | 156.51 | 156.51 | met on the schematic |
| Flag edges beyond one for each tone edge with the 3-sigma slicer offset applied at THR in each direction (three bursts each), the enabled receiver, ss_hot (second review C2) | at most 0 | 0 |  | ss_hot vos=0.0064 | 0 | 0 | met on the schematic |
| Flag delay after each edge, worst edge, at the model's sensitivity plus 1 dB with the 3-sigma slicer offset at THR in each direction (three bursts each), the enabled receiver, tt (review E4) | at most 200 | 71.199 | ns | tt pin_dbm=-65.9 vos=0.0064 | 71.199 | 71.199 | met on the schematic |
| Flag edges beyond one for each tone edge (no chatter) at the model's sensitivity plus 1 dB with the 3-sigma slicer offset at THR in each direction (three bursts each), the enabled receiver, tt (review E4) | at most 0 | 0 |  | tt pin_dbm=-65.9 vos=0.0064 | 0 | 0 | met on the schematic |
| Flag delay after each edge, worst edge, at the model's sensitivity plus 1 dB with the 3-sigma slicer offset at THR in each direction (three bursts each), the enabled receiver, ss_cold (review E4) | at most 200 | 95.5 | ns | ss_cold pin_dbm=-65.6 vos=0.0064 | 95.5 | 95.5 | met on the schematic |
| Flag edges beyond one for each tone edge (no chatter) at the model's sensitivity plus 1 dB with the 3-sigma slicer offset at THR in each direction (three bursts each), the enabled receiver, ss_cold (review E4) | at most 0 | 0 |  | ss_cold pin_dbm=-65.6 vos=0.0064 | 0 | 0 | met on the schematic |
| Flag delay after each edge, worst edge, at the model's sensitivity plus 1 dB with the 3-sigma slicer offset at THR in each direction (three bursts each), the enabled receiver, ss_hot (review E4) | at most 200 | 87.496 | ns | ss_hot pin_dbm=-65.2 vos=0.0064 | 87.496 | 87.496 | met on the schematic |
| Flag edges beyond one for each tone edge (no chatter) at the model's sensitivity plus 1 dB with the 3-sigma slicer offset at THR in each direction (three bursts each), the enabled receiver, ss_hot (review E4) | at most 0 | 0 |  | ss_hot pin_dbm=-65.2 vos=0.0064 | 0 | 0 | met on the schematic |
| Flag delay after each edge, worst edge, at the model's sensitivity plus 1 dB with the 3-sigma slicer offset at THR in each direction (three bursts each), the enabled receiver, ff_hot (review E4) | at most 200 | 54.643 | ns | ff_hot pin_dbm=-64.8 vos=0.0064 | 54.643 | 54.643 | met on the schematic |
| Flag edges beyond one for each tone edge (no chatter) at the model's sensitivity plus 1 dB with the 3-sigma slicer offset at THR in each direction (three bursts each), the enabled receiver, ff_hot (review E4) | at most 0 | 0 |  | ff_hot pin_dbm=-64.8 vos=0.0064 | 0 | 0 | met on the schematic |
| READY 2 to 3 us after EN, at both supply ends (review D3) | at least 2, at most 3 | 2.9006 | us | ss_hot vdd=1.98 | 2.1544 | 2.9006 | met on the schematic |
| READY 2 to 3 us after EN with the cell's mismatch, 30 fixed-seed samples (review E6) | at least 2, at most 3 | 2.427 | us | tt sample 17 | 2.427 | 2.4932 | met on the schematic |
| FLAG edges over a supply ramp and a 1 us dip to 1.0 V with EN tied high (review D2) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| READY after VDD crosses 1.62 V on its ramp, EN tied high (review D2) | at least 2, at most 3 | 2.8445 | us | ss_hot | 2.1702 | 2.8445 | met on the schematic |
| READY after VDD is back above 1.62 V from a 1 us dip to 1.0 V, EN tied high (review D2) | at least 2, at most 3 | 2.8719 | us | ss_hot | 2.1858 | 2.8719 | met on the schematic |
| Worst IF common mode (mixer outputs, filter outputs, each stage's gates and outputs, IFO) 3 us after enable against its value at 20 us, static LO, every corner (review E3) | at most 2 | 0.20301 | % | ss_hot | 0.048483 | 0.20301 | met on the schematic |
| First IF stage's gain at 20 MHz, loaded, as the model takes it (its IF deck, bench modelif): the plan's +10 dB a stage (architecture, budgets) | at least 10 | 14.733 | dB | ff_hot | 14.733 | 15.025 | met on the schematic |
| Middle IF stage's gain at 20 MHz, loaded, as the model takes it (its IF deck, bench modelif): the plan's +10 dB a stage (architecture, budgets) | at least 10 | 14.548 | dB | ss_cold | 14.548 | 15.125 | met on the schematic |
| Limiting (last) IF stage's gain at 20 MHz, loaded, as the model takes it (its IF deck, bench modelif): the plan's +10 dB a stage (architecture, budgets) | at least 10 | 11.179 | dB | ff_hot | 11.179 | 12.094 | met on the schematic |
| ifamp's first-stage gate to VCM while READY is low (RB 300 kohm in parallel with the fast-settle switch), in the cell biased by iref, every corner: at most 20 kohm, so that with the gate's 4.3 pF (Cc and Cg) the gates follow VCM within 86 ns, 23 time constants inside the 2 us from VCM's fall to READY at the earliest (ff_hot); the PMOS bypass at 121 kohm here (1 us with RB) left the first gates 14 mV above their final at READY, ss_cold (review F2) | at most 20 | 4.4236 | kohm | ss_cold | 0.086165 | 4.4236 | met on the schematic |
| The same as if_switch_on over 30 fixed-seed mismatch samples at ss_cold, every sample (review F2) | at most 20 | 12.523 | kohm | ss_cold sample 8 | 2.7188 | 12.523 | met on the schematic |
| The same with READY high: RB alone (300 kohm drawn), the fast-settle switch off in use, every corner (review F2) | at least 200 | 271.25 | kohm | ff_hot | 271.25 | 337.45 | met on the schematic |
| Worst IF common mode 3 us after enable against its value at 20 us (bench settle), 30 fixed-seed mismatch samples at each slow corner, every sample (review F2) | at most 2 | 0.9017 | % | ss_hot sample 17 | 0.064263 | 0.9017 | met on the schematic |
| Ripple at the comparator's input (DET, peak to peak) over the hysteresis h at THR, in a 20 MHz IF burst at the sensitivity's IF level (vif 2 mV), every one of 30 mismatch samples (review F1) | at most 1 | 0.56598 |  | ff_hot sample 22 | 0.28211 | 0.56598 | met on the schematic |

signoff/lna.toml (the drawn LNA alone extracted):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input match \|S11\| worst from 2.4 to 2.5 GHz at the board's RFIN, package in place, extracted lna with its on-chip coils, iref and the mixer, filter and IF stages as schematics | at most -8 | -10.761 | dB | ff_hot | -16.785 | -10.761 | met |

signoff/mixer.toml (the drawn mixer alone extracted):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Mixer and filter conversion gain, RF node to the held IF at 20 MHz, extracted mixer between schematic neighbours: the budget's +1 dB (each side holds its half-cycle average, 4/pi = +2.1 dB, less switch and filter loss) | at least 1 | 1.7454 | dB | ss_hot | 1.7454 | 1.959 | met |

## Model: conversion gain and wake rates against level

The receiver's model (wurx/model.py, docs/model.md) takes its parameters from
block runs at each corner (bench `model`) and agrees with the transistors'
conversion gain within 0.38 to 0.65 dB (row model_gain). The curves are
model figures from bench `model` of the clean-clone CI run of 56d9dd1
(2026-12-24, its four corners' model_blocks.json) and the transistors'
conversion gain from bench `conv` at -70, -50 and -30 dBm at tt (`signoff
sim signoff/wurx.toml conv --corner tt --at pin_dbm=-70,-50,-30`,
2026-12-24, the same tree); lna and mixer extracted, other blocks
schematic; wurx/plot_model.py draws them.

![conversion gain against level](img/model_gain.png)

Conversion gain, pin to IFO at 20 MHz: the model at each corner (lines) and
the transistors at tt (bench conv, points): 63.62 dB at -70 dBm (model
62.97), 57.75 dB at -50 dBm and 38.35 dB at -30 dBm, where the limiting
stage holds IFO's swing. The small-signal gain is 60.5 (ss_cold) to 64.5 dB
(ff_hot) in the model and 60.9 to 65.0 dB on the transistors (bench conv,
the CI run).

![miss and false-wake rates against level](img/model_rates.png)

Miss and false-wake rates per bit at 250 kb/s (model, trimmed part, slicer
offset 3 sigma against it in each case; noise from .noise, an estimate, the
mixer being clocked): the miss rate falls through 1e-3 at -66.9 dBm (tt),
-66.6 (ss_cold), -66.2 (ss_hot), -65.8 (ff_hot): the model's sensitivity,
against the stretch row's -65 dBm. The false-wake rate is under 1e-12 at
every level (drawn at the floor). The receiver at each corner's level plus
1 dB, with the slicer offset both ways (bench burst, rows wake_sens_* and
quiet_sens_*), follows every edge: 54.6 to 95.5 ns, no false edge (the CI
run). Counted with noise on the transistors at tt: docs/model.md.

## LNA S11 and noise figure against frequency

![LNA S11 and NF against frequency](img/lna_sweep.png)

Bench `lna_sweep` (benches/lna_sweep.sp: bench `lna`'s circuit, the LNA with
its four coils, iref, the mixer with the LO static, iffilt and the three IF stages
as the load, 50 ohm on the pin, code 8), run
`signoff sim signoff/notes/wurx-notes.toml lna_sweep --corner tt,ss_hot,ss_cold,ff_hot -j 1 --out build/notes/lna_sweep`
(`make notes`), 2026-12-22: lna and mixer extracted (Magic's extraction,
parallel fingers merged, `make extract`), iref, iffilt and ifamp schematic.
AC and .noise from 2.0 to 2.9 GHz in 10 MHz steps; the noise figure is from
.noise with the LO static (the P switch held on), an estimate for the
clocked front end, referred to a 290 K source as in bench `lna`. The plot is
wurx/plot_lna.py; the 2.4 to 2.5 GHz band is shaded, the limits dashed
(S11 -8 dB, stretch -10 dB dotted; NF 6 dB). The run's printed figures:

| corner | S11 at 2.45 GHz | S11 worst, 2.4-2.5 GHz | S11 deepest (at) | S11 at most -10 dB | NF at 2.45 GHz | NF worst, 2.4-2.5 GHz |
|---|---|---|---|---|---|---|
| tt | -20.9 dB | -19.7 dB | -20.9 dB (2.46 GHz) | 2.15 to 2.85 GHz | 3.04 dB | 3.11 dB |
| ss_hot | -17.5 dB | -15.8 dB | -19.6 dB (2.36 GHz) | 2.06 to 2.73 GHz | 3.97 dB | 4.10 dB |
| ss_cold | -15.8 dB | -14.4 dB | -17.5 dB (2.35 GHz) | 2.07 to 2.69 GHz | 2.99 dB | 3.10 dB |
| ff_hot | -17.2 dB | -14.8 dB | -23.1 dB (2.58 GHz) | 2.26 to 2.90 GHz (sweep end) | 2.99 dB | 3.03 dB |

The match's centre moves from 2.35 GHz at the slow corners (MIM high) to
2.58 GHz at ff_hot (MIM low), the coils fixed; the band sits
between, at least 4.4 dB inside the -10 dB stretch line at every corner. NF
rises with frequency above the band, most at ss_hot (5.6 dB at 2.9 GHz).
The "S11 at most -10 dB" column is read from the written curves
(lna_sweep_s11.dat of each corner's run folder).

## Drawn core

![drawn core](img/core.png)

The lna (188 x 172 um) and the mixer (43 x 38 um) as drawn by layout/core.py
(`make gds`), rendered from that GDS by layout/plot.py. DRC (KLayout
sky130A_mr.drc and Magic) clean and LVS (netgen) matched in the clean-clone
CI run of commit 56d9dd1 (signoff/lna.toml, signoff/mixer.toml, README.md).
Rule licon.15 (npc 0.10 um around each poly licon), which only the kit's
sky130A.lydrc holds, finds nothing in either cell (`make lydrc`, drawn GDS,
2026-12-26; docs/layout.md, "Results"); floorplan and
matching choices in docs/layout.md.

## FLAG waveform

![rx at tt](img/rx_tt.png)

Bench `rx` at tt, lna and mixer extracted, other blocks schematic, from the
clean-clone CI run of commit 56d9dd1, 2026-12-24 (README.md), the chain of
issue 17 at the 10 ps step; wurx/plot_rx.py draws it from the run's
rx_wave.txt (`make` reruns it). EN rises at 0.1 us,
DET and THR settle, and three bursts of -45 dBm at 2.43 GHz, 300 ns on and
300 ns off from 4.1 us, each give one FLAG pulse.

## Known limits

Selectivity (review D9). There is none: the IF passes 0.9 to 80 MHz and the
mixer is single-balanced, so any carrier from about 2.37 to 2.53 GHz (the
image at 2.47 GHz at full gain, a 50 MHz IF about 4 dB down) wakes the part at
-45 dBm; Wi-Fi and Bluetooth traffic, not noise, set the false-wake rate. An
I/Q channel (image rejection) and an IF band-pass around 20 MHz are later
work, outside this specification's rows.

Open items of signoff/pending (each with its run there):

- `ready-window-2p7`: READY 2.0 to 2.7 us after enable (review E6) is out of
  reach for the RC timer (the resistor's corner alone spreads it 1.366
  against 1.35); it is centred in 2 to 3 us instead, 2.07 to 2.90 us over
  the corners, crossings and supply ends.
- `ready-slow-ramp`: on a 20 us supply ramp with EN tied high, READY rises
  at VDD = 1.40 to 1.73 V, below 1.62 V at six of eight corners and
  crossings; with EN raised once VDD is in range READY comes 2 to 3 us after
  EN (the startup rows).
- `lna-bias-ratio`, `lna-die-decap-undrawn`, `ifamp-swing`: the LNA mirror's
  ratio not revisited for power; the on-die decoupling in the netlist only;
  the limiting stage's swing above the plan's.
- `coil-geometry`: the four LNA coils are lumped spirals, estimated from
  their track (met4 strapped under met5), neither drawn nor field-solved;
  La's 8 nH is about 4 mm of track, not placed in a floorplan.
- `mim-overlap-extraction` (tool): the extraction counts each MIM's
  met4-over-met3 overlap on top of the kit's MIM model, about 4.2 % of every
  MIM (docs/layout.md).

Not run for this page: the lna_sweep curves at the crossing corners and over
mismatch, and with the LO clocked (ngspice has no periodic noise analysis).
