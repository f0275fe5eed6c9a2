# iref: bias reference, start-up, enable buffers, supply-good and READY timer

Cell `cells/iref.spice`; benches `benches/startup.sp` (the reference alone
with its loads) and `benches/supply.sp` (the whole receiver, EN tied high,
supply ramp and dip, and the cell alone on a slow ramp). Every figure below
is schematic (ngspice 45, kit models, junction areas and estimated wire
loads) and names its run:
"startup C" = `signoff sim signoff/wurx.toml startup --corner C -j 2`, with
`--at vdd=1.62,1.98` where both supply ends are given; "startup x" = the same
bench under `signoff/crossings/wurx-crossings.toml`; "supply C" =
`signoff sim signoff/wurx.toml supply --corner C -j 2`; "supply x" = the same
under `signoff/crossings/wurx-crossings.toml`; "pdown C" = `signoff sim
signoff/wurx.toml pdown --corner C -j 2`. Figures of the first cut that came
from scratch decks were removed; what is not re-made is listed under "Not
done".

## Schematic (text)

```
 VDD ──┬──────────┬───────────┬──────────┬─────────────┐
      M4 diode   M3          MB1 (Ic/5)  MO1..MO4      MRUN (Ic)
       │ VP ──────┴───gates───┴──────────┴─ 4x Ic ─► IBP_*  │ RUN ─ RRUN ─ VSS
      MC2 (VBN)   │ VN       VBN ── MBN
      M2 (8x)    M1 diode     MC5 ◄ IBN_LNA (MO5 4x M1)
       R (26.5k)  │
 VSS ──┴──────────┴──────────────────────────────────────────────
 divider: VDD ─ RK1 ─ KT ─ RK2 ─ MKD (ENI) ─ VSS          KT = 0.65·VDD
 timer:   VDD ─ MPRE (ARM low) ─ VC ─ Rt ─ MDIS (ARM) ─ VSS ; Ct = NMOS gate on VC
 compare: VC vs KT, NMOS pair, tail from VN, PMOS mirror → CO (low once VC < KT)
 supply-good: VDD ─ RS1H (MH across, on when good) ─ RS1 ─ KS ─ RS2 ─┐
              VDD ─ RL ─ G ─ MD (gate KS) ────────────────────────── KBS ─ MKS (ENI) ─ VSS
              G ─ inv ─ GB ─ inv ─ GG   (GG high = supply low)
 settle:  RST = GG or NOR(CO, ARM) ; VDD ─ MXS (RST low) ─ RF ─ X ; CF on X ;
          MXR (RST) holds X at VSS ; XB = not X
 start-up: ENI ─Cs─ S ; MSU (gate S) pulls VP down ; MSS (gate VN) discharges S
 ARM = NOR(ENB, GG, XB) ; READY = NOR(CO, not ARM) ; MPCR holds CO high while RUN is low
 EN ─ inv ─ ENB ─ inv ─ ENI ; power-down ties: VP→VDD, VN, VBN, S, X, IBP_*→VSS, VC→VDD
```

## Core: I = n·UT·ln K / R

M1 (40/1 um) and M2 (8 x M1, K = 8) in weak inversion, R = res_high_po
w = 1.41 um, l = 114 um, PMOS mirror M3/M4 (40/2 um). M2 sits under an NMOS
cascode MC2 whose gate VBN (about 0.75 V) comes from Ic/5 into a long NMOS
diode (docs/failures/iref-supply-sensitivity.md). Outputs: IBP_* = 4 x Ic
(PMOS 160/2 um each; five: IBP_IF1, IBP_IFM, IBP_IF2 for the three ifamp
stages, IBP_DET, IBP_CMP; IBP_IFM came with the middle ifamp stage, review
D8, docs/ifamp.md), IBN_LNA = 4 x Ic = 10 uA (NMOS 168/1 um under the
cascode MC5, 80/0.5 um).

| output | run | 1.62 V | 1.98 V |
|---|---|---|---|
| IBP_IF1 into a 5/1 NMOS diode, tt | startup tt | 9.975 uA | 10.061 uA |
| ss_cold | startup ss_cold | 7.162 uA | 7.235 uA |
| ss_hot | startup ss_hot | 10.164 uA | 10.245 uA |
| ff_hot | startup ff_hot | 13.449 uA | 13.554 uA |
| x_ss_rc_low (27 C, 1.8 V) | startup x | 11.991 uA | - |
| x_ff_rc_high (27 C, 1.8 V) | startup x | 8.644 uA | - |

The current is PTAT over R: -28 % (ss_cold) to +35 % (ff_hot) of tt, as a
weak-inversion beta multiplier gives; the lna trim span absorbs the untrimmed
part at 27 C (its note). Over the supply range it moves +0.8 to +1.0 %.

## Start-up

No static path. A 0.2 pF MIM Cs couples ENI onto node S: on an enable step S
jumps near VDD; on a supply ramp with EN tied high, ENI follows VDD and S
follows it while the core is off (Cs·dV/dt is about 4 nA on a 100 us ramp;
enough in the runs below; slower ramps were not run). S turns on MSU (0.42/2 um), which pulls
VP down; once M3 feeds M1, MSS (a 1:1 copy of M1, gate VN) discharges S and
MSU turns off. In power-down S is tied low (MSR). The planted fault
tests/faults/startup_wrong_node.patch (MSU's drain on VN instead of VP) shows
that the start comes from this circuit, not from leakage: startup tt on a
patched copy of the repository prints iref_err_pct = 100 with a final current
of 2.9 pA, and READY never rises, so signoff reports the row as not measured
(a failed READY measure voids the run); either way the row fails.

The kick overshoots (IBP_IF1 briefly several times its final value; first-cut
scratch runs, not re-made in a committed bench). Neither the timer nor the
supply-good detector uses the reference's current (the timer's comparator
only at its trip, about 2 us later), so the overshoot does not
move READY.

## READY timer: ratiometric RC on a MOS gate (review D3)

Requirement (architecture, revisions): READY 2 to 3 us after the later of EN
rising and VDD reaching 1.62 V, at every process corner and both supply ends.

The first cut's timer discharged a MIM cap from VDD through res_high_po to an
absolute trip level, t = Rt·Ct·ln(VDD/Vtrip): its delay grew with VDD (2 x
dVDD/VDD; ss at 1.98 V fell outside the window in first-cut scratch runs,
not re-made). A fraction-of-VDD trip removes the supply but leaves Rt·Ct, and
with a MIM cap the kit moves R and C together (res/cap high at ss, low at
ff): the ratio of the corners' delays exceeds the window's 3/2 = 1.5 (about
1.79 with the crossings from res_high_po's 1.38 times the MIM's 1.30;
docs/failures/iref-ready-ratiometric.md). A timer that integrates a
reference current (I = n·UT·ln8/R) into a cap is again R·C, and adds the
reference's start-up delay and overshoot, which move with corner and supply
(docs/failures/iref-ready-integrator-startup.md).

The cell therefore keeps the ratiometric RC (no VDD, no reference in the
timing) but takes the capacitance from an NMOS gate in inversion, whose value
has no corner in this kit (no oxide-thickness corner; only the small CD
terms) and which is flat within about 1 % above 0.9 V. VC is precharged to VDD
while ARM is low (MPRE), discharged through Rt when ARM rises (MDIS), and
READY rises when VC falls below KT = k·VDD (k = RK2/(RK1+RK2) = 0.65):

    t = Rt·Ct·ln(1/k),  Rt = res_high_po 1.41 x 2360 um (550 kohm at tt),
    Ct = NMOS 4 x 30/10 um (about 9.2 pF), ln(1/0.65) = 0.431

and ARM itself rises a settle time tf (below) after the supply-good flag and
EN: READY comes tf + t after EN.

VC stays above 0.65 x 1.62 = 1.05 V, inside the flat part of the gate's C. The
spread that remains is res_high_po's own: at w = 1.41 um about 1.38 from its
high corner at 85 C to its low corner at 27 C (x_ss_rc_low), which fits 1.5
with about 3.5 % each side once the delay is centred (Rt's length sets it,
shortened from 2500 to 2360 um when tf was added).
The comparator (NMOS pair 4/2 um, tail Ic/2 from VN, PMOS mirror) compares VC
with KT; its offset (about 1 mV) is 6 ns at the trip slope. READY = NOR(CO,
not ARM), so it falls at once when ARM falls.

| corner | vdd | ready_us | run |
|---|---|---|---|
| tt | 1.62 / 1.98 | 2.460 / 2.488 | startup tt |
| ss_cold | 1.62 / 1.98 | 2.741 / 2.751 | startup ss_cold |
| ss_hot | 1.62 / 1.98 | 2.884 / 2.919 | startup ss_hot |
| ff_hot | 1.62 / 1.98 | 2.168 / 2.196 | startup ff_hot |
| x_ss_cold_hv (ss, -40 C, res/cap high) | 1.62 / 1.98 | 2.741 / 2.751 | startup x |
| x_ff_hot_lv (ff, 85 C, res/cap low) | 1.62 / 1.98 | 2.168 / 2.196 | startup x |
| x_ss_rc_low (ss, 27 C, res/cap low) | 1.62 / 1.8 / 1.98 | 2.083 / 2.092 / 2.102 | startup x |
| x_ff_rc_high (ff, 27 C, res/cap high) | 1.62 / 1.8 / 1.98 | 2.825 / 2.844 / 2.860 | startup x |

Spread 2.08 to 2.92 us (tf included); the supply moves the delay by +0.4 to
+1.3 % from 1.62 to 1.98 V (the gate's C rises slightly with VC's higher
range). Mismatch was not run on the timer.

## Supply-good: re-arming from the supply (review D2)

Requirement: READY 2 to 3 us after the later of EN rising and VDD reaching
1.62 V, EN tied high included; FLAG low until then. The first attempt
(ARM = NOR(ENB, F, H), a core-dependent level F masked after each ENI edge and
an edge-coupled rise flag H) missed the dip case at every corner
(docs/failures/iref-supply-dip-rearm.md). The cell now holds the timer in
reset through three conditions, each with a defined level or time:

- Supply-good level G, without the core. MD (nfet 2/4 um) on a tap a·VDD of
  its own divider (1 Mohm, a = 0.451) against RL (2 Mohm): G falls once a·VDD
  passes MD's threshold at about 0.5 uA. Once good, MH shorts RS1H (a = 0.501),
  so the falling trip is 0.9 times the rising one (the falling trip itself
  is not read by a committed bench). The detector does not wait on the
  reference: an EN step is not delayed by the core's start and overshoot
  (docs/failures/iref-ready-integrator-startup.md), and a return of VDD with
  EN tied high is not mistaken for an enable (the attempt-1 mask Q is gone).
  MD's threshold sets the trip: it moves with process and temperature, so it
  is placed with the whole spread under 1.62 V and the falling trip above the 1.0 V of the dip.
- Comparator valid. X is also held while CO is low with ARM low: at a low
  supply (the level depends on the corner) the comparator's PMOS mirror has
  no headroom with VC at VDD and CO reads "tripped" with VC above KT
  (docs/failures/iref-ready-comparator-low-supply.md), so a release there would raise READY at once. The release waits until the
  timer's own comparator reads the precharged VC above KT.
- Settle time tf. X is held at VSS while RST = GG or NOR(CO, ARM) is high,
  and charges from VDD through RF (290 kohm) into CF (NMOS gate, about 1 pF)
  once RST falls; ARM rises when X passes its inverter's trip, tf later (tf
  on its own is not read by a committed bench). Meanwhile MPRE keeps VC at
  VDD, so the ratiometric discharge starts from the settled supply: a release on the edge itself would start VC below the final VDD
  and end early by Rt·Ct·ln(VDD/Vrelease). X starts from VSS, a fixed level,
  so tf does not depend on the VDD at the release. The same tf follows EN
  (VDD already good), and Rt was shortened so that tf + t is centred.

A dip below the falling trip raises GG at once: ARM, then READY, fall, VC is
precharged again, and X is reset. MPCR still holds CO high while RUN (an Ic
copy) is low.

What the design guarantees: READY 2 to 3 us after the later of EN rising and
VDD passing the supply-good rising trip (1.26 to 1.52 V, below), plus the
time VDD takes from the trip to its final value if that is under tf. So READY
comes 2 to 3 us after VDD reaches 1.62 V when the supply's edge climbs from
the trip to its final value within about tf, as a duty-cycled supply switch
(a PMOS load switch closing onto the rail) gives, and as the bench's edges
are. On a slow ramp READY comes about 1.6 to 2.4 us after the rising trip
(shorter than t because VDD, and KT with it, still rises while VC discharges)
and can come before VDD reaches 1.62 V: a trip at 1.62 V itself cannot be
built with a spread of threshold and still pass a 1.62 V supply at every
corner. The bench shows both.

Bench supply: the whole receiver, EN tied to VDD through 10 kohm, LO static
(LOP, LON through 50 ohm to VSS), RFIN 50 ohm to VSS, code 8; VDD 0 -> vdd in
300 ns, held to 8 us, down to 1.0 V in 100 ns, 1 us at 1.0 V, back in 100 ns
(the edges of a supply switch: the reason is in the bench header). A second
part, the cell alone with the startup bench's loads, ramps its own supply
0 -> vdd over 20 us with EN tied high (slow ramp, reported, no row).

| corner | flag_edges | ready_ramp_us | ready_dip_us | run |
|---|---|---|---|---|
| tt | 0 | 2.469 | 2.487 | supply tt |
| ss_cold | 0 | 2.770 | 2.795 | supply ss_cold |
| ss_hot | 0 | 2.859 | 2.886 | supply ss_hot |
| ff_hot | 0 | 2.183 | 2.199 | supply ff_hot |
| x_ss_cold_hv | 0 | 2.771 | 2.782 | supply x |
| x_ff_hot_lv | 0 | 2.134 | 2.151 | supply x |
| x_ss_rc_low | 0 | 2.093 | 2.105 | supply x |
| x_ff_rc_high | 0 | 2.830 | 2.855 | supply x |

All schematic, limits 0 and 2 to 3 us: met at the four locked corners and the
four crossings. The supply case follows the EN case of the startup bench
within -0.04 to +0.04 us at each corner.

Slow ramp (same runs; VDDS 0 -> vdd over 20 us): slow_trip_v is VDDS at the
supply-good rising trip, slow_ready_v VDDS when READY rises, slow_ready_us
the time between.

| corner | slow_trip_v | slow_ready_v | slow_ready_us | run |
|---|---|---|---|---|
| tt | 1.377 | 1.550 | 1.917 | supply tt |
| ss_cold | 1.519 | 1.620 (ramp ended) | 2.433 | supply ss_cold |
| ss_hot | 1.312 | 1.491 | 2.201 | supply ss_hot |
| ff_hot | 1.259 | 1.423 | 1.649 | supply ff_hot |
| x_ss_cold_hv | 1.522 | 1.730 | 2.106 | supply x |
| x_ff_hot_lv | 1.258 | 1.396 | 1.710 | supply x |
| x_ss_rc_low | 1.444 | 1.596 | 1.697 | supply x |
| x_ff_rc_high | 1.316 | 1.505 | 2.105 | supply x |

On this 20 us ramp READY rises between 1.40 and 1.73 V: before 1.62 V at
six of the eight corners. Whether the other blocks are ready at those
supplies was not run (FLAG on a slow ramp is not in a bench).

## Start-up row (bench startup)

Case (a): VDD ramped 0 to vdd over 100 us with EN tied high; case (b): VDD
up, EN stepped at 5 us with a 1 ns edge through 1 kohm. I = IBP_IF1 into its
NMOS diode, read 3 us after "up" and 20 us later; method=gear
(docs/failures/iref-bench-trap-ringing.md).

| corner | iref_err_pct 1.62 / 1.98 V (limit 2) | run |
|---|---|---|
| tt | 0.0154 / 0.0194 | startup tt |
| ss_cold | 0.0108 / 0.0217 | startup ss_cold |
| ss_hot | 0.0079 / 0.0114 | startup ss_hot |
| ff_hot | 0.0142 / 0.0162 | startup ff_hot |
| crossings (four, both ends) | 0.0104 to 0.0217 | startup x |

## Power-down

EN low: VP tied to VDD, VN, VBN, S and the five IBP_* tied to VSS; VC held
at VDD by MPRE with MDIS open; the timer divider cut at its foot (MKD); the
supply-good divider and MD cut at their common foot KBS (MKS), so G, KS and
KBS float to VDD with no path; X held at VSS by MXR with MXS open; RUN at VSS
through RRUN. Every PMOS that is off in power-down has L >= 0.35 um
(docs/failures/iref-pd-leakage-short-pmos.md). Whole receiver, EN low, code
15: idd_ua = 0.202 uA at ff_hot (85 C, 1.98 V), pdown ff_hot, against 1 uA
(0.20 uA before this revision). iref's own share was not split out in a
committed bench.

## Active current

Added while EN is high: the timer divider (1.8 uA at 1.8 V), the supply-good
divider (1.8 uA) and RL (0.9 uA), RUN (an Ic copy, 2.5 uA at tt) and the
comparator tail (Ic/2); about 8 uA in all, against the receiver's 2.2 mA. The
timer's Rt draws VC/Rt (at most 3.6 uA) until VC has discharged. Not shown by
a committed bench.

## Not done

- Slow supply ramps: READY comes about 1.6 to 2.4 us after the supply-good
  rising trip (1.26 to 1.52 V), before VDD reaches 1.62 V at most corners
  (table above); FLAG on a slow ramp with the whole receiver was not run.
- tf, the detector's falling trip and MD's threshold on their own were read
  only in scratch runs of the cell (not kept) and are not given; the
  committed figures are the READY delays and the slow-ramp trip above.
- Mismatch of the timer, the supply-good detector and the settle filter; no
  layout, no extracted run. The rx bench (whose ready row also sees tf) was
  not re-run after this revision.
- The core's n and R per corner, the output impedance of the mirrors and
  iref's own power-down share came from scratch decks in the first cut and
  were not re-made.
- IBN_LNA's node floats up to VDD through the lna diode in power-down; the
  lna is expected to tie its own gate.
