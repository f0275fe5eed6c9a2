# iref: bias reference, start-up, enable buffers and READY timer

Cell `cells/iref.spice`, bench `benches/startup.sp`. All figures below are
schematic simulations (ngspice 45, kit models, junction areas and estimated
wire loads), run 2026-12-22. "signoff" = `signoff sim build/dev/iref.toml
startup --corner C` (dev configuration, not a sign-off); "scratch" = a direct
ngspice deck under build/dev/iref/ with the same model header as signoff's.

## Schematic (text)

```
 VDD ──┬──────────┬───────────┬──────────┬─────────────┬──────────────┐
      M4 diode   M3          MB1 (Ic/5)  MO1..MO4      MLD (Ic/5)     MPRE (EN low)
       │ VP ──────┴───gates───┴──────────┴─ 4x Ic ─► IBP_IF1/IF2/DET/CMP
       │          │           │                           │            │
      MC2 (VBN)   │ VN       VBN ── MBN (long diode)      F ◄─ MDET ─ R2   VC ─┬─ Ct 4.3 pF ─ VSS
       │ D2       │           │                           │   (gate TAP)      RA
      M2 (8x)    M1 diode     └─ MC5 cascode ◄ IBN_LNA     └─ inv ─ inv ─ READY  TAP
       │ NR       │           MO5 (2x M1, gate VN)                             RB
       R (26.5k)  │                                                            MDIS (EN high) ─ VSS
 VSS ──┴──────────┴───────────────────────────────────────────────────────────────
 start-up: ENI ─Cs─ S ; MSU (gate S) pulls VP down ; MSS (gate VN) discharges S
 blanking: ENI ─Cq─ Q ; MQD (gate VN, slow) discharges Q ; MFQ (gate Q) holds F low
 EN ─ inv ─ ENB ─ inv ─ ENI ; power-down ties: VP→VDD, VN, VBN, S, Q, F, IBP_*→VSS
```

## Core: I = n·UT·ln K / R

M1 (40/1 um) and M2 (8 x M1, K = 8) in weak inversion, R = res_high_po
w = 1.41 um, l = 114 um, PMOS mirror M3/M4 (40/2 um). M2 sits under an NMOS
cascode MC2 whose gate VBN (about 0.75 V) comes from Ic/5 into a long NMOS
diode; without it the core current moved 3.2 % from 1.62 to 1.98 V (scratch
core.cir, tt), M2's Vds swinging with VDD.

| corner | R (scratch rv.cir) | I·R = V(NR) (scratch t2.cir) | UT | n = I·R/(UT ln 8) | Ic = V(NR)/R |
|---|---|---|---|---|---|
| tt 27 C | 26.53 kohm | 66.4 mV | 25.9 mV | 1.235 | 2.50 uA |
| ss_cold -40 C | 29.12 kohm | 52.3 mV | 20.1 mV | 1.252 | 1.80 uA |
| ss_hot 85 C | 30.97 kohm | 78.6 mV | 30.9 mV | 1.225 | 2.54 uA |
| ff_hot 85 C | 23.56 kohm | 79.6 mV | 30.9 mV | 1.239 | 3.38 uA |

Outputs: IBP_* = 4 x Ic (PMOS 160/2 um each), IBN_LNA = 2 x Ic (NMOS 84/1 um,
2 x M1 plus 5 % for its lower Vds, under the cascode MC5, gate VBN).

The current is PTAT over R: T/R moves it from -28 % (ss_cold) to +35 %
(ff_hot) of tt. This is expected of a weak-inversion beta multiplier, and the
lna trim span (F = 16 + code) is the block meant to absorb the untrimmed part
at 27 C (its note, not this one, holds those figures).

| output | tt | ss_cold | ss_hot | ff_hot | run |
|---|---|---|---|---|---|
| IBP_IF1 into 5/1 NMOS diode | 10.02 uA | 7.16 uA | 10.16 uA | 13.55 uA | signoff startup (iref_ua) |
| IBN_LNA from 20/1 PMOS diode | 5.02 uA | 3.46 uA | 5.20 uA | 6.94 uA | scratch t2.cir |
| IBP node 0.4 -> 0.9 V (forced) | -0.73 % | -0.91 % | -0.78 % | -0.69 % | scratch comp.cir |
| IBN node VDD-1.1 -> VDD-0.5 V | +0.10 % | +0.14 % | +0.10 % | +0.08 % | scratch comp.cir |

Supply (tt process, 27 C, scratch comp.cir, outputs at 0.65 V and VDD-0.8 V):
IBP 9.98 uA at 1.62 V, 10.07 uA at 1.98 V (+0.85 %); IBN 5.00 to 5.04 uA
(+0.9 %). Mismatch, 5 samples at tt (signoff --samples 5): IBP_IF1 10.09 to
10.37 uA, sigma 1.25 %.

Current drawn by iref itself (tt, scratch t3.cir): core 2 x 2.5 uA, VBN branch
0.5 uA; the timer draws Ib = 0.5 uA plus VC/Rt (at most 1.8 uA) only until
READY rises, then nothing. The outputs deliver 45 uA to the other blocks
(VDD-side total 50.6 uA with the IBN load).

## Start-up

No static path. A 0.2 pF MIM Cs couples ENI onto node S: on an enable step S
jumps near VDD; on a supply ramp with EN tied high, ENI follows VDD and S
follows it while the core is off (Cs·dV/dt is about 4 nA on a 100 us ramp;
enough in the runs below, not shown for slower ramps). S turns on MSU (0.42/2 um), which pulls
VP down; once M3 feeds M1, MSS (a 1:1 copy of M1, gate VN) discharges S and
MSU turns off. In power-down S is tied low (MSR). With MSU's gate tied to VSS
neither case starts (scratch sb_nosu.cir: iref_err_pct = 100 at tt, ss_cold,
ff_hot), so the start comes from this circuit, not from leakage. On the ramp
the core starts near VDD = 1.2 V (about 68 us into the 100 us ramp, scratch
sb.cir, tt): below that the PMOS (|Vth| near 1 V) cannot conduct.

The kick overshoots (IBP_IF1 briefly several times its final value), so a
blanking node Q, kicked with S but discharged ten times slower (MQD, 4/1 um
on VN), holds the timer node F low through MFQ. Without MFQ, READY pulses at
0.2 to 0.5 us after EN at every corner (scratch t2noq.cir). Margins (scratch
t2q.cir / t2noqq.cir): Q falls below 0.4 V at 0.96 / 1.50 / 1.34 / 0.66 us
(tt / ss_cold / ss_hot / ff_hot) while the unblanked pulse ends at 0.50 /
0.70 / 0.83 / 0.39 us, and READY trips at 2.2 us or later.

## READY timer: why the trip is not ratiometric

The plan (and the first cut) charged a MIM cap through res_high_po from VDD
and detected a fixed fraction k of VDD: t = Rt·Ct·ln(1/(1-k)), supply- and
UT-free, so its spread is that of Rt·Ct alone. The kit moves res_high_po and
MIM together (res/cap high at the ss corners, low at ff_hot) and the poly's
tc1 = +0.51e-3/K adds to it: Rt·Ct (w = 0.35 um, l = 1120 um with 46 x 46 um
MIM, scratch rv.cir) is 4.75 us at tt, 5.69 us ss_cold (x1.20), 6.05 us
ss_hot (x1.27), 3.84 us ff_hot (x0.81): a ratio of 1.58 between ss_hot and
ff_hot against the window's 2.8/2.0 = 1.40. An ideal fraction detector (k =
0.5, scratch rcr.cir) gives 3.31 / 3.96 / 4.22 / 2.67 us: no choice of k
centres both ends in 2.0 to 2.8 us (docs/failures/iref-ready-ratiometric.md).
ss_hot and ff_hot share their temperature, so no UT term can help; the NMOS
threshold moves only about +-30 mV between them. The only lever large enough
between those two locked corners is the supply, 1.62 V at both ss corners and
1.98 V at ff_hot.

So the cap is precharged to VDD in power-down and discharged through Rt when
EN rises, and READY rises when it crosses an absolute, nearly temperature-
flat level Vtrip:

    t = Rt·Ct·ln(VDD/Vtrip),  Vtrip = Vdet·Rt/RB,  Vdet = Vgs(MDET, Ib) + Ib·R2

Ib = Ic/5 (PTAT), R2 = 520 um of 0.35 um res_high_po: Ib·R2 is PTAT
(n·UT·ln 8·R2/(5·R), about 0.26 V at tt), Vgs is CTAT, and the sum rises slightly with temperature,
which offsets Rt's own tc1. RB/Rt = 920/1120 (tap on the discharge resistor
itself, no extra current). A higher VDD makes the delay longer, which
compensates the low Rt·Ct of ff_hot, and the higher MOS threshold at ss
raises Vtrip and shortens the delay there.

| corner | Rt·Ct | VDD | Vdet | Vtrip | Rt·Ct·ln(VDD/Vtrip) | simulated ready_us (signoff startup) |
|---|---|---|---|---|---|---|
| tt | 4.75 us | 1.80 | 0.890 V | 1.083 V | 2.41 us | 2.469 |
| ss_cold | 5.69 us | 1.62 | 0.866 V | 1.053 V | 2.45 us | 2.504 |
| ss_hot | 6.05 us | 1.62 | 0.923 V | 1.122 V | 2.22 us | 2.280 |
| ff_hot | 3.84 us | 1.98 | 0.925 V | 1.125 V | 2.17 us | 2.224 |

(Vdet and Vtrip: the tap and VC at the READY edge, scratch t2.cir; the
simulated delay is about 55 ns above the equation: buffers and detector.)
Spread over the four locked corners: 2.22 to 2.50 us. Mismatch, 5 samples at
tt: 2.404 to 2.508 us, sigma 42 ns (signoff --samples 5).

The price is the supply: dt/t is about 2 x dVDD/VDD. Crossings run once
(scratch t2.cir with VDD or temperature forced, not a locked corner):

| case | ready_us |
|---|---|
| tt at 1.62 V / 1.98 V | 1.95 / 2.94 |
| ss_cold at 1.98 V | 3.66 |
| ss_hot at 1.98 V | 3.53 |
| ff_hot at 1.62 V | 1.42 |
| ff at -40 C, 1.98 V | 2.35 |
| ss at 27 C, 1.62 V / ff at 27 C, 1.98 V | 2.40 / 2.29 |

These supply crossings miss 2.0 to 2.8 us and are listed as unmet, not
mended. An early READY at ff_hot/1.62 V comes with low R·C, so the RC-set
settling of the other blocks (LNA gate RB·C, IF coupling) is faster there
too; a late one at ss/1.98 V holds FLAG low up to 3.7 us.

Other timer behaviour (scratch tog.cir, tt / ss_cold / ff_hot): READY falls
1.4 / 2.3 / 1.0 ns after EN falls; after 200 ns or 50 ns of EN low the next
delay repeats within 0.4 % (MPRE 10/0.35 um recharges 4.3 pF). ENI follows
EN by 1.3 / 2.0 / 1.0 ns, ENB by 0.4 / 0.5 / 0.4 ns, with 200 fF on each.

## Start-up row (bench startup, signoff, 2026-12-22)

Case (a): VDD ramped 0 to vdd over 100 us with EN tied high; case (b): VDD
up, EN stepped at 5 us with a 1 ns edge through 1 kohm. I = IBP_IF1 into its
NMOS diode, read 3 us after "up" and 20 us later. The bench runs with
method=gear: with the trapezoidal rule the ammeter current rang by 0.3 %
while VP held still to 6 digits (docs/failures/iref-bench-trap-ringing.md).

| corner | iref_err_pct (limit 2) | case a | case b | ready_us (2.0 to 2.8) | iref_ua |
|---|---|---|---|---|---|
| tt | 0.177 | 0 | 0.177 | 2.469 | 10.02 |
| ss_cold | 0.263 | 0 | 0.263 | 2.504 | 7.16 |
| ss_hot | 0.104 | 0 | 0.104 | 2.280 | 10.16 |
| ff_hot | 0.086 | 0 | 0.086 | 2.224 | 13.55 |

Case (a) prints 0: the core started during the ramp and is fully settled by
3 us after the ramp ends.

## Power-down

EN low: VP tied to VDD, VN, VBN, S, Q, F and the four IBP_* tied to VSS, the
cap held at VDD with its discharge switch open, MDET's gate at VDD with no
drain voltage. Every PMOS that is off in power-down has L >= 0.35 um: at
L = 0.15 the ff_hot off-state leakage is 57 nA/um (scratch lk.cir), and the
first cut leaked 0.244 uA (docs/failures/iref-pd-leakage-short-pmos.md).
iref VDD current, EN low, mean of the last 1 us of a 2 us transient
(scratch pd.cir): 0.74 nA at ff_hot (85 C, 1.98 V), 0.34 nA at ss_hot,
0.06 nA at tt.

## Not done

- Supply crossings of the READY delay miss the window (table above).
- Mismatch beyond 5 samples at tt; no layout; no extracted run.
- IBN_LNA's node floats up to VDD through the lna diode in power-down; the
  lna is expected to tie its own gate.
