# lna: 2.45 GHz cascode LNA with Cd and La

Cell `cells/lna.spice`, bench `benches/lna.sp`. Cascode with inductive source
degeneration, a MIM capacitor Cd across M1's gate-source and an interstage coil
La between M1's drain (D1) and M2's source (S2), sized from the input-match and
noise equations of "A 1.2V 2.4GHz Integrated Direct Downconversion Receiver
Front-End", Section 2 (equations 1 to 13). All figures below are ngspice
simulations with the kit's models, run 2026-12-22 with `signoff sim` on the
committed benches named beside them (bench `lna`, `lnastab` and `trim`
through signoff/wurx.toml; `lna_op` through signoff/notes/wurx-notes.toml,
`make notes`; the 300-sample lots by `make trim300`). Each table says whether
the lna was the schematic (junction areas, estimated wire loads) or the
extracted layout (docs/layout.md): the trim runs and the equations' operating
point are schematic, the S11, NF, gain and stability table extracted.

## Coils (instantiated in the top, `coil`, Q = 10 at 2.45 GHz, same R at DC)

| coil | value | series R | role |
|---|---|---|---|
| Lg (RFIN to RFG) | 6.3 nH | 9.7 ohm | Lt = Lg + Ls resonates with the input capacitance; set on the extracted lna (below) |
| Ls (SRC to VSS) | 1.5 nH | 2.3 ohm | real part of Zin (eq. 7) |
| La (D1 to S2) | 3.0 nH | 4.6 ohm | interstage match (eq. 13), +1.2 dB gain against 0.1 nH |
| Lout (OUT to ITEST) | 4.3 nH | 6.6 ohm | output tank at 2.45 GHz |

## Circuit

- CB 6.6 pF (MIM) in series at M1's gate (R1): 13 x Ct. RB 15 kohm
  (res_high_po) from the bias node NB: RB*(CB+Ct) = 107 ns at tt, 135 ns at
  res/cap high (limit 150 ns).
- M1 148/0.15 um, 37 fingers of 4 um; Cd 0.38 pF (MIM) from G1 to SRC.
- M2 60/0.15 um, 15 fingers; gate G2 is a bias (below), decoupled by 1 pF.
- Output: Ctank 0.87 pF (MIM) at OUT, and a damping leg of 1 kohm
  (res_high_po) in series with 3 pF (MIM) to VSS, so that the +-11% MIM
  corners, which move the tank by about +-6%, cost about 1.5 dB rather than
  3 dB (docs/failures/lna-tank-detuning.md). The leg has no DC path, so ITEST
  carries M1's current alone (R2).
- Bias (review D4, below): IBN takes 10 uA from iref into a PMOS diode, one
  unit of 16/2 um (two fingers of 8 um). PMOS legs of the same unit, 22 fixed
  + 2, 4, 8, 16 switched by TRIM0..3 (every unit with its own 4/0.15 um source
  switch; TRIM bits through inverters), feed M3: I_M3 = Iu (22 + 2 code),
  380 uA at code 8. M3 (36/0.15 um, M1's finger, 1/4.11 of M1) sits under a
  cascode M4 (16/0.15 um, M2's finger) whose gate is G2, as M2's is: D1 and
  M3's drain Y both sit at V(G2) - Vgs, so Vds3 = Vds1 at every code, corner
  and supply (low-voltage cascode mirror; the first cut's plain diode
  compressed the trim span, docs/failures/lna-trim-span-compression.md).
  G2 = Vgs5 + I5 R5 with one unit (10 uA) into the diode M5 over R5 (40 um of
  0.35 um res_high_po).
- Power-down (ENI low, ENB high): IBN pulled to VDD (every leg gate), all source
  switches open, NB to VSS (so M1's gate to VSS through RB), G2 to VSS. No gate
  floats. The whole receiver's power-down current is the `pdown` row (below).

## Equations with this design's numbers (tt, 1.8 V, 27 C, code 8, real iref)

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

## Simulated figures (extracted lna and mixer, 2026-12-22)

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

Stability (`lnastab`): the LNA with its four coils as a two-port between RFIN
and OUT (OUT through a 1 nF bench DC block), both ports 50 ohm, S-parameters
from two AC runs, mu = (1 - |S11|^2)/(|S22 - D S11*| + |S12 S21|) by the
post script wurx/stability.py (scikit-rf). mu is 1.3 below 3 GHz and falls
towards 1 only as |S22| approaches 1 at 10 GHz (the tank's capacitance
shorts the output); |S12| stays under -48 dB (tt, schematic). The least value
sits at 10 GHz at every corner: 1.009 to 1.017 extracted (table), 1.012 to
1.023 on the schematic, and at the crossings in docs/crossings.md.

The current follows iref's PTAT/R current (1.05 mA at ss_cold, 2.17 mA at
ff_hot untrimmed at code 8); trim (below) centres it at 27 C.

## Trim (review D4)

I_M3 = Iu (22 + 2 code), Iu = 10 uA: nominal reach 16/38 = 42% down and
14/38 = 37% up from the mid code; one step is 2/(22 + 2 code) of the current,
7.7% at code 2 where the fastest parts trim, so half a step stays under 4%.
The mid code sits about 4% above the 1.5 mA target at tt, which centres the
reach on the signed untrimmed spread: the reference's current at 27 C follows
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

## Not done

Rg is an estimate (no gate resistance in the model); the mismatch of the
drawn array is that of the kit's statistical model, not of the layout; the
noise contributions by device are not broken down by a committed bench.
