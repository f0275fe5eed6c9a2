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
      M2 (8x)    M1 diode     MC5 ◄ IBN_LNA (MO5 4.4x M1)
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
D8, docs/ifamp.md), IBN_LNA = 4.2 x Ic = 10.5 uA, the LNA's trim unit
(NMOS 176/1 um under the cascode MC5, 80/0.5 um; 168/1 um and 10 uA until
issue 17, when its width recentred the LNA's trim: docs/lna.md, Trim).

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
timing) but takes the capacitance from an NMOS gate in inversion, which is
flat within about 1 % above 0.9 V. An earlier version of this note said the
kit has no oxide corner; it has one: $PDK_ROOT/sky130A/libs.tech/ngspice's
models scale the oxide (sky130_fd_pr__nfet_01v8__toxe_mult = 1.0365 in
libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8__ss.corner.spice, 0.9635
in the ff file; the ss pm3 file's toxe is 4.299e-9 = 4.148e-9 x 1.0365), and
the combined models signoff runs carry sw_tox_lv_corner = 4.148e-9 +- 0.152e-9
(parameters_fet_ss/ff.spice). In those combined models the timer's gate
moves little: Ct (4 x 30/10 um, 1.4 V, 27 C, a 1 MHz AC run of the kit's
models, 2026-12-23) is 9.331 pF at ss, 9.339 at tt, 9.346 at ff (+-0.1 %),
against the +-3.6 % a scaled oxide would give; so the delay's spread is
res_high_po's, and a run on the libs.tech/ngspice models would add up to
about +-3.6 % (not run). VC is precharged to VDD
while ARM is low (MPRE), discharged through Rt when ARM rises (MDIS), and
READY rises when VC falls below KT = k·VDD (k = RK2/(RK1+RK2) = 0.65):

    t = Rt·Ct·ln(1/k),  Rt = res_high_po 1.41 x 2360 um (550 kohm at tt),
    Ct = NMOS 4 x 30/10 um (about 9.2 pF), ln(1/0.65) = 0.431

and ARM itself rises a settle time tf (below) after the supply-good flag and
EN: READY comes tf + t after EN.

VC stays above 0.65 x 1.62 = 1.05 V, inside the flat part of the gate's C. The
spread that remains is res_high_po's own: at w = 1.41 um about 1.40 from its
high corner at 85 C to its low corner at 27 C (x_ss_rc_low), which fits 1.5
with about 3.4 % each side once the delay is centred (Rt's length sets it:
2500 um first, 2360 um when tf was added, 2344 um to centre it, review E6).
The sheet corner alone gives 1.366 at 27 C, so the 2.0 to 2.7 us window
asked at review E6 (1.35) cannot be held over the crossings by this or any
res_high_po RC (docs/failures/iref-ready-window-floor.md, pending
`ready-window-2p7`).
The comparator (NMOS pair 4/2 um, tail Ic/2 from VN, PMOS mirror) compares VC
with KT; its offset (about 1 mV) is 6 ns at the trip slope. READY = NOR(CO,
not ARM), so it falls at once when ARM falls.

Bench ready (benches/ready.sp: the cell alone with the startup bench's loads,
EN stepped at 0.1 us; tf_us = EN to ARM, trc_us = ARM to READY), schematic,
`signoff sim signoff/wurx.toml ready --corner C --at vdd=1.62,1.98` with the
crossing corners' file for the x_ corners, 2026-12-23, Rt 2344 um:

| corner | ready_us 1.62 / 1.98 V | tf_us 1.62 / 1.98 | trc_us 1.62 / 1.98 |
|---|---|---|---|
| tt | 2.444 / 2.473 | 0.132 / 0.130 | 2.313 / 2.343 |
| ss_cold | 2.724 / 2.734 | 0.153 / 0.141 | 2.570 / 2.593 |
| ss_hot | 2.865 / 2.901 | 0.176 / 0.172 | 2.689 / 2.729 |
| ff_hot | 2.155 / 2.182 | 0.119 / 0.116 | 2.035 / 2.066 |
| x_ss_cold_hv (ss, -40 C, res/cap high) | 2.724 / 2.734 | 0.153 / 0.141 | 2.570 / 2.593 |
| x_ff_hot_lv (ff, 85 C, res/cap low) | 2.155 / 2.182 | 0.119 / 0.116 | 2.035 / 2.066 |
| x_ss_rc_low (ss, 27 C, res/cap low) | 2.070 / 2.089 | 0.121 / 0.115 | 1.949 / 1.974 |
| x_ff_rc_high (ff, 27 C, res/cap high) | 2.807 / 2.842 | 0.144 / 0.143 | 2.663 / 2.699 |

Spread 2.070 to 2.901 us (tf included): 3.5 % above 2 us, 3.3 % under 3 us.
The same bench with Rt at 2360 um gave 2.083 to 2.919 us (tt 2.460 / 2.489),
as bench startup's ready_us did on the signed-off cell. The supply moves the
delay by +0.4 to +1.3 % from 1.62 to 1.98 V (the gate's C rises slightly with
VC's higher range).

Mismatch (row ready_mismatch, 30 fixed-seed samples at tt, 1.8 V, `signoff
sim signoff/wurx.toml ready --corner tt --samples 30`): READY 2.427 to
2.493 us, sigma 0.017 us (tf sigma 0.011, trc sigma 0.014), around the
nominal 2.459 us (bench ready, tt, no mismatch); the worst sample is 0.43 us inside the window.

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

| corner | flag_edges | ready_ramp_us | ready_dip_us |
|---|---|---|---|
| tt | 0 | 2.461 | 2.479 |
| ss_cold | 0 | 2.767 | 2.793 |
| ss_hot | 0 | 2.852 | 2.880 |
| ff_hot | 0 | 2.172 | 2.188 |
| x_ss_cold_hv | 0 | 2.761 | 2.773 |
| x_ff_hot_lv | 0 | 2.128 | 2.145 |
| x_ss_rc_low | 0 | 2.088 | 2.100 |
| x_ff_rc_high | 0 | 2.818 | 2.844 |

`signoff sim signoff/wurx.toml supply --corner C` (the x_ corners through
signoff/crossings/wurx-crossings.toml's corners), schematic, 2026-12-23, Rt
2344 um, with the IF chain's fast-settle path on READY (review E3). Limits 0
and 2 to 3 us: met at the four locked corners and the four crossings. At
x_ss_cold_hv the dip first read 1000: READY, with its heavier load, sagged
22 mV under the dip's 1.0 V and came back through the bench's fixed 0.99 V
threshold before the detector tripped (about 190 ns after VDD passed the
falling trip at -40 C); the bench now takes the re-arming rise after READY's
fall, each through half the instantaneous VDD
(docs/failures/supply-dip-ready-sag.md); the figure above is from that bench,
the other seven from the bench before it (the same edge where nothing sags:
tt gives 2.4789 us with both).

Dips that stay above the falling trip (review E6): the same bench with the
dip's level at 1.40 V and 1.55 V (`--at vdip=1.4,1.55`, between the falling
trip's 1.13 to 1.37 V and 1.62 V), the four corners and the four crossings:
READY stays high through the dip at every one (its lowest level in the dip,
dip_ready_v, is the dip's own 1.399 to 1.550 V), no FLAG edge (flag_edges =
0 over the whole run) and the ramp figures as above. So such a dip neither
resets the timer nor wakes FLAG: the receiver runs on at 1.40 V without a
new settling time. Its gain and edges at 1.40 V were not run (no tone in
this bench); the specification's supply is 1.62 to 1.98 V.

Slow ramp (same runs; VDDS 0 -> vdd over 20 us): slow_trip_v is VDDS at the
supply-good rising trip, slow_ready_v VDDS when READY rises, slow_ready_us
the time between.

| corner | slow_trip_v | slow_ready_v | slow_ready_us |
|---|---|---|---|
| tt | 1.377 | 1.549 | 1.908 |
| ss_cold | 1.519 | 1.620 (ramp ended) | 2.418 |
| ss_hot | 1.312 | 1.490 | 2.191 |
| ff_hot | 1.259 | 1.422 | 1.641 |
| x_ss_cold_hv | 1.522 | 1.729 | 2.096 |
| x_ff_hot_lv | 1.258 | 1.396 | 1.702 |
| x_ss_rc_low | 1.444 | 1.596 | 1.689 |
| x_ff_rc_high | 1.316 | 1.504 | 2.095 |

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
- The detector's falling trip and MD's threshold on their own were read
  only in scratch runs of the cell (not kept) and are not given; tf is now
  read by bench ready (tf_us, table above).
- Mismatch of the supply-good detector alone (the ready_mismatch samples
  draw the whole cell, the timer's start included, on an EN step; not on a
  supply ramp or a dip); no layout, no extracted run.
- The core's n and R per corner, the output impedance of the mirrors and
  iref's own power-down share came from scratch decks in the first cut and
  were not re-made.
- IBN_LNA's node floats up to VDD through the lna diode in power-down; the
  lna is expected to tie its own gate.
