# lna: 2.45 GHz cascode LNA with Cd and La

Cell `cells/lna.spice`, bench `benches/lna.sp`. Cascode with inductive source
degeneration, a MIM capacitor Cd across M1's gate-source and an interstage coil
La between M1's drain (D1) and M2's source (S2), sized from the input-match and
noise equations of "A 1.2V 2.4GHz Integrated Direct Downconversion Receiver
Front-End", Section 2 (equations 1 to 13). All figures below are schematic
simulations (ngspice, kit models, estimated wire loads), run 2026-12-22.

## Coils (instantiated in the top, `coil`, Q = 10 at 2.45 GHz, same R at DC)

| coil | value | series R | role |
|---|---|---|---|
| Lg (RFIN to RFG) | 6.9 nH | 10.6 ohm | Lt = Lg + Ls resonates with the input capacitance |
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
  (res_high_po) in series with 3 pF (MIM) to VSS: the tank's loaded Q is near
  5, so the +-11% MIM corners (which move the tank by about +-6%) cost 1.4 to
  1.5 dB at 2.45 GHz instead of 2.6 to 3.0 dB (docs/failures/lna-tank-detuning.md).
  The leg has no DC path, so ITEST carries M1's current alone (R2).
- Bias: IBN takes 5 uA from iref into a PMOS diode (unit 8/1 um). PMOS legs of
  the same unit, 16 fixed + 1, 2, 4, 8 switched by TRIM0..3 (each unit with a
  2/0.15 um source switch; TRIM bits through inverters), feed M3:
  I_M3 = Iu*(16 + code), 120 uA at code 8. M3 (12/0.15 um, M1's finger, 1/12.33)
  sits under a cascode M4 (4/0.15 um, M2's finger) whose gate is G2, as M2's
  is: D1 and M3's drain Y both sit at V(G2) - Vgs, so Vds3 = Vds1 at every
  code, corner and supply (low-voltage cascode mirror). G2 = Vgs5 + I5*R5 with
  2 units (10 uA) into the diode M5 over R5 (40 um of 0.35 um res_high_po):
  D1 near 0.38 V at tt (0.29 to 0.42 V over corners), independent of VDD.
  The first cut (M3 a plain diode, M2's gate at VDD) compressed the trim span
  (docs/failures/lna-trim-span-compression.md).
- Power-down (ENI low, ENB high): IBN pulled to VDD (every leg gate), all source
  switches open, NB to VSS (so M1's gate to VSS through RB), G2 to VSS. No gate
  floats. LNA with mixer at ff_hot, 85 C, EN low (ideal enables, dev deck
  build/dev/front/pd2.sp): 88 nA from VDD, 9.4 nA from ITEST.

## Equations with this design's numbers (tt, 1.8 V, 27 C, code 8, real iref)

Operating point (bench circuit, dev deck build/dev/front/doc_tt.sp): I_D1 =
1.48 mA, gm1 = 20.7 mS, Cgs1 = 77 fF intrinsic + 36.5 fF overlap, Cgd1 = 36.5
fF (overlap), Cgb1 = 30.5 fF, gd0 = 17.9 mS (Vds -> 0 at the same Vgs), Vds1 =
0.38 V, gm2 = 16.4 mS. Cd = 0.38 pF, CB = 6.60 pF, f0 = 2.45 GHz,
w0 = 1.539e10 rad/s, Rs = 50 ohm.

| eq. | quantity | from the equation | simulated (schematic) |
|---|---|---|---|
| (2) | Lt = Lg + Ls | 8.4 nH | - |
| (3) | Ct = Cgs1 + Cd | 0.113 + 0.382 = 0.495 pF | effective 0.54 pF: the Xin = 0 point sits at 2.455 GHz, which with 8.4 nH and CB in series needs 0.54 pF; the 45 fF more are Cgb1, the G1 and RFG wire loads and Cgd1 with the gain to D1 |
| (4) | Rt = Rg + Rl | Rl = 12.9 ohm (Q = 10 coils); Rg 2.9 ohm (eq. 5) not in the model | Lg and Ls noise terms 0.25 (eq.: Rl/Rs = 0.26) |
| (5) | Rg = Ro W/(3 n^2 L) | Ro = 48.2 ohm/sq, n = 37: 11.5 ohm with gates contacted on one end, 2.9 ohm on both ends (the plan's layout) | not simulated: the kit model has rgatemod = 0 and extraction is C only; adds about 0.06 to F (0.2 dB) |
| (6) | f0 = 1/(2 pi sqrt(Lt Ct CB/(Ct+CB))) | 2.55 GHz with Ct = 0.495 pF | 2.455 GHz (Im Zin = 0), S11 minimum -36.6 dB at 2.459 GHz |
| (7) | Rs = Rt + gm1 Ls/Ct | 12.9 + 62.7 = 75.6 ohm | Re Zin = 48.4 ohm at 2.45 GHz (47.9 at 2.4, 49.1 at 2.5) |
| (9) | Q = 1/(4 pi Rs f0 Ct) | 1.31 (under 5) | S11 <= -14.1 dB from 2.4 to 2.5 GHz at every corner |
| (10) | fT = gm1/(2 pi Ct) | 6.65 GHz | - |
| (11) | F = 1 + Rt/Rs + gamma gd0 Rs (f0/fT)^2 | 1 + 0.26 + 0.12 (gamma = 1) = 1.38, 1.4 dB | F = 1.90, NF 2.79 dB |
| (13) | Zin2 = 1/(gm2 + j w Cgs2) | 61 ohm, Cgs2 44 fF (Cgg2) | La = 3 nH against 0.1 nH: gain +1.2 dB (23.5 / 22.3), NF -0.05 dB (2.80 / 2.85), Re Zin 48.4 / 55.0 ohm; 8 nH: 25.8 dB, 2.74 dB, 37.0 ohm, S11 -16 dB |

Ls was chosen on the simulated Zin, not on eq. (7) alone: eq. (7) would give
Ls = (50 - 12.9)/(2 pi fT) = 0.9 nH, but the gate-to-ground share of the gate
capacitance and the current through Cgd1 (M1's overlap, 36.5 fF, with the
complex gain to D1 set by La and M2) take about 40% off gm1 Ls/Ct; La raises
that share (Re Zin 55.0 ohm at La = 0.1 nH, 48.4 at 3 nH, 37.0 at 8 nH), as
the reference notes for its Fig. 5 to 7. Lg then set Im Zin = 0 at 2.45 GHz.

Noise at tt, terms of F - 1 = 0.90 (.noise contributions at 2.45 GHz over the
source's): M1
0.46 (eq. 11 with gamma = 1 gives 0.12: the model's short-channel channel noise
at L = 0.15 um is about four times the long-channel term), Lg 0.21, Lout 0.07,
M2 0.05, damping leg 0.045, Ls 0.04, RB 0.02, iffilt R 0.01. Eq. 11 stops at
the input stage, which is why Lout, M2 and the load are not in it.

## Simulated figures (bench lna, schematic, 2026-12-22)

`signoff sim build/dev/front.toml lna --corner tt,ss_cold,ss_hot,ff_hot`,
runs in build/signoff/dev-front.sim.lna/spec/lna/CORNER/. Real iref, code 8,
50 ohm source on the pin, LO static (LOP = vdd, LON = 0), mixer + iffilt +
200 fF ifamp stand-in per side as load.

| corner | s11_db (worst 2.4-2.5 GHz) | nf_db (2.45 GHz) | id_ma | gain pin to OUT at 2.45 GHz (AC, dev deck) |
|---|---|---|---|---|
| tt | -24.3 | 2.79 | 1.479 | 23.5 dB |
| ss_cold | -16.1 | 3.29 | 1.025 | 21.6 dB |
| ss_hot | -17.4 | 3.25 | 1.518 | 22.0 dB |
| ff_hot | -14.1 | 2.43 | 2.117 | 22.2 dB |

Limits: S11 <= -8 dB (stretch -10 dB), NF <= 6 dB: met at all four corners
on the schematic. NF is from .noise with the LO static, i.e. the P switch held
on: an estimate for the clocked front end (ngspice has no periodic noise
analysis). T in 4kT is the simulated temperature (the 50 ohm source makes its
noise at that temperature too).

The gain column is from build/dev/front/lna_dev_iref.sp (same circuit, 150 fF
stand-in): AC, LO static. With the LO clocked (transient, -70 dBm at 2.43 GHz,
build/dev/front/chain_dev.sp) the pin-to-OUT gain at 2.43 GHz is 23.6 dB at tt
and 22.6 dB at ss_hot: the switching mixer loads the tank about as the static
one does (about 1% more RF swing in the mixer dev deck).

The current follows iref: with an ideal 5 uA sink M1 takes 1.44 to 1.55 mA at
every corner (dev deck build/dev/front/lna_dev.sp); the spread above (1.03 mA
at ss_cold, 2.12 mA at ff_hot) is iref's current over temperature at the time
of the run.

## Trim (dev deck, ideal 5 uA, 27 C, ITEST current)

I_M3 = Iu (16 + code): 79.9 / 119.7 / 154.5 uA at codes 0 / 8 / 15 (tt). ITEST
at codes 0 / 8 / 15, tt 1.8 V: 1.001 / 1.475 / 1.882 mA, span -32.1% / +27.6%
(the M3 leg alone: -33.3% / +29.2%; the rest is the DC drop in Ls). Over tt, ss
and ff at 1.62, 1.8 and 1.98 V: down 32.1 to 32.2%, up 27.6 to 27.7%; ITEST at
code 8 from 1.456 to 1.546 mA. Not run: mismatch samples (the trim bench's).

## Enable (dev deck build/dev/front/en.sp, real iref, EN step at 0.1 us)

ITEST 3.1 us after EN against its 3.5-4 us mean: -0.14% (tt), -0.21% (ss_cold),
-0.04% (ff_hot). While G2 is still low at start-up M4 is off and NB rises
towards VDD, so M1's current overshoots by 17% (tt) to 39% (ff_hot) near
0.6 us before it settles; no row limits it. A 10% step of the bias current
settles to 2% in 186 to 415 ns with no overshoot (M3-M4 loop well damped).

## Not done

No layout (Rg above is an estimate), no mismatch runs, no crossing corners
outside the four, the trim bench and the rx/conv benches are not this block's.
