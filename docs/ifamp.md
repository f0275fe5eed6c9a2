# ifamp: AC-coupled NMOS pair, used three times with different sizes

Cell `cells/ifamp.spice`, `.subckt ifamp INP INN OUTP OUTN VDD VSS IBP ENB
READY wc=45 lrb=40 lrl=16 wcb=16` (instance sizes: the coupling MIM's side, RB's
length, RL's length, Cband's side, in um). The three instances are in
`wurx_if` (cells/wurx.spice), the IF chain as wired in the receiver:

| instance | Cc | RB | tau = RB (Cc + Cg) | RL | Cband |
|---|---|---|---|---|---|
| first (xif1) | 4.05 pF (wc = 45) | 300 kohm (lrb = 300) | about 1.3 us | 4.2 kohm (lrl = 24), pair L 0.25 um (lp = 0.25, review F4) | 0.24 pF (wcb = 11) |
| middle (xifm, review D8) | 4.05 pF (wc = 45) | 100 kohm (lrb = 100) | about 435 ns | 7.35 kohm (lrl = 42), pair L 0.25 um (review F4) | 0.13 pF (wcb = 8) |
| second, limiting (xif2) | 1.8 pF (wc = 30) | 8 kohm (lrb = 8) | about 22 ns (17 ns, plus the first stage's 2.3 kohm in series) | 2.8 kohm (lrl = 16) | 0.51 pF (wcb = 16) |

Every figure here is a schematic simulation (ngspice, kit models, junction
areas, estimated wire loads) of a committed bench, run through signoff
(`signoff sim CONFIG BENCH --corner C`; the benches are listed with their
TOML in the lead's configuration), biased by the real `iref` (review D6):

- `back_ac` (benches/back_ac.sp): the back end as in wurx
  (benches/back_core.inc: iref, the iffilt cell fed from 300 ohm per side,
  wurx_if, cmp, FLAG 50 fF), small-signal gain and band, and the rest
  levels;
- `back` (benches/back.sp): the same back end with a keyed 20 MHz IF (three
  bursts of 300 ns at the rx bench's times), parameters vif (peak
  differential at the iffilt input) and ph (IF phase at the key edges);
- `rx` (benches/rx.sp, the whole receiver), parameter pin_dbm;
- `settle` (benches/settle.sp, the whole receiver with a static LO, every IF
  common mode from enable to 20 us) and `ifsw` (benches/ifsw.sp, the
  fast-settle switch alone and in the cell).

## Circuit

- Input: Cc (MIM) per side to the gate, RB (res_high_po 0.35 um) to VCM.
- Pair M1/M2: 150/0.15 um (15 fingers), 100 uA each at 10 uA into IBP,
  gm/Id about 20. M1's drain is OUTN, so the stage is non-inverting.
- Loads RL (res_high_po 2 um wide) to VDD; Cband (MIM) per output sets the
  band edge.
- Tail MT 80/1 um, 20 x the diode MD (4/1 um) that takes the 10 uA at IBP.
- VCM = Vgs(MR) + 10 uA x RX: MR (15/0.15 um) is the pair at its current
  density; RX = 30 kohm, so the pair's source sits near 0.3 V, the tail's
  headroom.
- Power-down (ENB high): IBP tied to VSS, the PMOS bias gate and VCM tied to
  VDD (the gates follow through RB), the RX leg cut by MSY. Off PMOS have
  L = 0.3 um.
- Fast settling while READY is low (reviews E3 and F2; section below): each
  RB bypassed by an nfet_01v8 (24/0.15 um in two fingers at the first and
  middle stages, minimal at the last; gate not-READY at VDD) whose body is
  VCM, in its own p-well inside a deep n-well at VDD (the drawn block needs
  the deep n-well), with a 7/12-size dummy on the gate side; VCM held by a
  second stack at four times the bias current (MP2F, MRF, RXF, MSF), on while
  enabled.

## Why the stages differ (review D1)

A burst that starts and stops leaves a charge on each Cc. For a sine of
amplitude A into a high-pass of time constant tau the residue after the
burst is up to A/(w tau); for the first stage's limited output, a square
of amplitude B, up to B T/(4 tau), T = 50 ns; each decays with tau. With
both stages at 172 ns, a 0.84 V peak differential IF (what the mixer gives
at -10 dBm) left 68 mV at the second stage's gates and 313 mV of
differential offset at IFO 50 to 100 ns after the burst (back, first-cut
sizes, tt):
DET, which follows the larger output, stayed above THR and the off edge
took 228 ns at tt (docs/failures/ifamp-strong-tone-recovery.md).

The three ways the review offered were weighed:

- Symmetric limiting does not help: the residue comes from the burst's
  edges, not from an asymmetric limiter (the limiter here is symmetric, and
  the residue in the back bench follows the IF phase at the key edges).
- A lower gain before the limiter cannot keep the first stage linear at
  -10 dBm (the mixer gives 0.84 V there) and costs the -45 dBm limiting.
- A faster coupling at the second stage does it: its own residue
  B T/(4 tau2) is larger but decays within 3 tau2 (75 ns), and the first
  stage's residue, which decays slowly, reaches the second stage's gates
  differentiated, scaled by tau2/tau1. A fast coupling at the first stage
  would be wrong: RB of a few kohm loads iffilt's 4 kohm and its held C,
  and the first stage's residue A/(w tau1) grows as tau1 falls. So the
  first stage keeps Cc = 4.05 pF and its RB rises to 100 kohm (tau1 about
  435 ns), which cuts its residue 2.5 times and the part that passes the
  second coupling about 6 times.

The second coupling costs gain: Cc/(Cc + Cg) with Cg = 0.31 pF (Miller
included) is -1.4 dB at 1.8 pF, its high-pass near 6 to 9 MHz -0.3 dB at
20 MHz, and RB = 8 kohm loads the first stage's 2.8 kohm. The first stage's
RL rises from 2.8 to 4.2 kohm (its Cband from 0.51 to 0.24 pF) to win it
back: the chain's small-signal gain is 25.3 dB at tt against 25.8 dB
before.

## The middle stage (review D8, the sensitivity stretch)

The slicer's threshold, not noise, set the sensitivity near -55 dBm at tt
and -51 dBm at ss_hot (review D8); the stretch row wants -65 dBm with the
3-sigma slicer offset. A third stage between the first and the limiting
stage, with the first stage's sizes and its own 10 uA from iref (IBP_IFM),
raises the gain ahead of the detector by 10 to 16 dB (conv at -70 dBm,
61.5/55.7/60.5/62.1 dB at tt/ss_cold/ss_hot/ff_hot against 48.4/45.9/49.2/46.5;
back_ac not rerun, the gain tables below are the two-stage chain's): the middle stage's own gain, and the first
stage's rise now that its load is the middle stage's slow coupling (about
25 kohm at 20 MHz, Cg through Cc) in place of the limiting stage's 8 kohm
RB. It draws about 225 uA more (0.4 mW at 1.8 V).

It has the slow coupling on purpose. With the fast one (Cc 1.8 pF, RB 8 kohm,
as at the limiting stage) the -10 dBm off edge took 219 to 226 ns (back at
0.84 V, ss_cold and ss_hot): the first stage's limited square leaves a
residue B T/(4 tau) of about 150 mV at a 22 ns coupling, which saturates the
middle stage, and the limiting stage's fast coupling turns that decaying
pulse into an undershoot that keeps IFO apart for 200 ns
(docs/failures/sensitivity-stretch.md). With the slow coupling the middle
stage's residue is about 17 mV and reaches the limiting stage's gates
differentiated, times tau2/tau1, as the first stage's does. Not met with
it: rx at -10 dBm, ff_hot, worst edge 271.8 ns (LNA and mixer extracted;
131.4 ns tt, 135.1 ss_cold, 135.6 ss_hot); the first stage's slow residue
now passes the middle stage's gain (docs/failures/sensitivity-stretch.md,
with a candidate mend: the first stage's RB at 300 kohm, back bench only).

## Equations with numbers (tt) against simulation

| quantity | equation | hand | simulated (back_ac, tt) |
|---|---|---|---|
| gain, first stage at 20 MHz | gm (RL ‖ ro ‖ Zin2) Cc/(Cc+Cg); RL 4.2 k, ro 11 k, Zin2 = RB2 + 1/(jw Cc2) = 8 k - j4.4 k | 2.28m x 2.3k x 0.93 = 4.9 (13.8 dB) | 13.76 dB |
| gain, second stage at 20 MHz | gm (RL ‖ ro) Cc2/(Cc2+Cg) / sqrt(1 + (fhp/20 MHz)^2) | 5.1 x 0.85 x 0.94 = 4.1 (12.2 dB) | 11.55 dB |
| high-pass, first | 1/(2 pi RB (Cc+Cg)) | 0.37 MHz | 0.33 MHz |
| high-pass, second | 1/(2 pi (RB + 2.3 k)(Cc+Cg)), RB 8 k, Cc 1.8 pF | 7.3 MHz | 7.2 MHz |
| band edge, first (second stage as load) | - | - | 62 MHz |
| band edge, second (envdet as load) | - | - | 128 MHz |
| output common mode, second | VDD - Id RL | 1.52 V | 1.512 V |

The second stage's input (RB2 in series with Cc2) is the first stage's
heaviest load at 20 MHz; that, not the larger RL, sets the first stage's
gain. The second stage sits 0.6 dB under its hand figure, about what its
own band edge and envdet's followers take.

Gain over corners (back_ac, schematic, real iref):

| corner | 1st stage | 2nd stage | total, 20 MHz | high-pass 1st / 2nd | band edge 1st / 2nd | IBP |
|---|---|---|---|---|---|---|
| tt | 13.76 dB | 11.55 dB | 25.31 dB | 0.33 / 7.2 MHz | 62 / 128 MHz | 0.718 V |
| ss_cold | 13.50 | 11.63 | 25.13 | 0.28 / 6.1 | 46 / 101 | 0.744 V |
| ss_hot | 13.92 | 12.18 | 26.10 | 0.27 / 5.8 | 50 / 101 | 0.715 V |
| ff_hot | 13.90 | 11.26 | 25.16 | 0.41 / 8.9 | 83 / 167 | 0.706 V |

The spread is under 1 dB: the real reference's current falls at ss_cold
(less gm) where res_high_po is high (more RL), and rises at ff_hot where RL
is low.

## Limited swing and recovery (back)

Swing per side at the second stage's output in the burst (half its peak to
peak), and the worst flag edge of the back end over the IF phase at the key
edges (0, pi/4, pi/2, 3 pi/4), schematic:

| corner | vif 15 mV | 22 mV | 35 mV | 0.84 V (about -10 dBm) | worst edge, 15 to 35 mV | worst edge, 0.84 V |
|---|---|---|---|---|---|---|
| tt | 127 mV | 176 | 239 | 290 | 75 ns | 116 ns |
| ss_cold | 121 | 163 | 207 | 231 | 102 | 143 |
| ss_hot | 140 | 195 | 271 | 348 | 92 | 144 |
| ff_hot | 128 | 180 | 257 | 350 | 55 | 93 |

With the first-cut sizes the same bench at 0.84 V and tt gave 215, 174, 96
and 200 ns over the four phases (the rx bench's key edges fall near phase
0, the worst). Differential offset at IFO one IF cycle averaged 50 to 100 ns
after the burst (out_ofs_mv, phase 0, 0.84 V): 75 mV (tt), 87 (ss_cold),
140 (ss_hot), 49 (ff_hot), against 313 mV at tt before.

Receiver (rx, schematic, no mismatch), worst edge and false edges:

| corner | -45 dBm | -10 dBm | first cut, -10 dBm |
|---|---|---|---|
| tt | 75.5 ns, 0 | 122.5 ns, 0 | 227.6 ns, 0 |
| ss_cold | 93.3 ns, 0 | 128.3 ns, 0 | not run |
| ss_hot | 84.5 ns, 0 | 135.5 ns, 0 | not run |
| ff_hot | 49.9 ns, 0 | 94.7 ns, 0 | not run |

Active power at tt (rx.power_mw): 4.52 mW at -45 dBm, 5.02 mW at -10 dBm.
Conversion gain (conv, schematic): 48.4 dB (tt), 45.9 (ss_cold), 49.2
(ss_hot), 46.5 (ff_hot), against at least 30 dB.

### The swing is not the planned 60 to 100 mV (pending `ifamp-swing`)

For a resistively loaded pair the small-signal gain is A = gm RL and the
swing per side when the tail is fully steered is a = Id RL, so A/a = gm/Id,
at most 1/(n UT), about 25 /V. The limiting (second) stage has A = 4.5 at
the gate, so a >= 4.5/20 = 0.22 V at full steering; 60 to 100 mV per side
would allow only A = 1.2 to 2 (+2 to +6 dB a stage) and the -45 dBm tone
would no longer limit at ss_hot (review C2). The design keeps the gain and
bounds the swing by the tail: 121 to 271 mV at the -45 dBm levels, 231 to
350 mV at -10 dBm. What the plan wanted from the small swing is held by
rows instead: the off edge (rx.edge_ns at -45 and -10 dBm), the window
(docs/cmp.md, rx_offset at ss_hot). Each stage draws about 225 uA from VDD
at tt (tail 205 uA, two 10 uA bias branches) against the plan's 200 uA;
the active power row holds (rx.power_mw).

## Enable and settling (review E3)

VCM and the gates start at VDD, so the tail is saturated as soon as its
current comes. The signed-off figure (settle_ifcm_pct, IFO's common mode
only: 0.0005 % at tt) read the one IF node that cannot move, IFO being fixed
by the last stage's I·RL. The slow nodes were the mixer's outputs (RFM's
43 kohm divider) and the first stage's gates (RB 300 kohm with 4 pF): at
ss_cold both 23 % from their final at 3.1 us (review E3, a copy run).

Fast-settle path, while READY (iref's timer) is low:
- each RB bypassed by an nfet_01v8 (wsw/0.15 um in two fingers; wsw = 24 at
  the first and middle stages), gate RDB = not READY, body on VCM (review F2;
  the section below). Its body is its own p-well on VCM, isolated from the
  substrate by a deep n-well at VDD: the drawn ifamp needs the deep n-well
  (and its ring) around the switches and their dummies; the p-well's junction
  to it is an estimated 20 fF from VCM to VDD in the cell. With the body on
  VSS, VCM's 0.94 V of back bias leaves it nearly off at the slow process
  (326 kohm at ss_cold); on VCM it keeps its zero-bias Vt and its Vgs is
  VDD - VCM (0.68 V at ss_cold), in moderate inversion there. Off in use its
  gate is at 0 V with both ends near VCM; in power-down it is off with its
  gate, ends and well at VDD. A dummy of 7/12 its width (source and drain on
  the gate, driven by RD, READY buffered twice) takes back the charge the gate
  side gets at the release; RDB falls in 5 ns (XRDN 0.5/2 um) so that VCM's
  stacks take more of it. The last stage's switch is minimal (wsw = 1): its
  RB of 8 kohm settles in 17 ns alone, and a full switch's kick reached DET
  and THR. Earlier bypasses: review E3's PMOS (10/0.35 um, gate READY, body
  on VCM) had VCM alone as its drive and was nearly off at ss_cold; before
  it, with bodies on the rails, neither a PMOS nor an NMOS conducted there; a
  native 3.3 V NMOS was tried and dropped, being outside the statement of
  work's four devices (docs/failures/if-settle-switch-off-cold.md,
  docs/failures/if-settle-switch-body.md);
- the four coupling caps (4 pF, charged from VDD to about 0.7 V at enable)
  drain into VCM, whose stack sinks only 10 uA: a second stack at four times
  the current (40 uA: MP2F 32/1 um, MRF 60/0.15, RXF 6.95 um, MSF cut in
  power-down) holds VCM at about 6.6 kohm. RXF's length is set so that both
  stacks give one VCM (a 7.5 um RXF, a quarter of RX by the body alone, left
  VCM 17 mV high). It stays on while enabled: cut at READY, its top opened
  before its foot and VCM dipped 85 to 145 mV at the release (ss_cold); cut
  cleanly, the two stacks' mismatch is left to settle through RB (below);
- the mixer's bias divider is held by a copy at a fifth of its impedance
  (docs/mixer.md);
- the last stage's RB (8 kohm) has a minimal switch only (same cell,
  wsw = 1); its gates are fast either way.
At READY every gate and RFM sit at their final; the switches open with a
release kick of 15 to 26 mV common mode at the first gates that is gone
within 22 ns (below).
Cost: 40 uA a stage while enabled (three stages, 0.22 mW at 1.8 V) and 23 uA
in the mixer's copy (docs/mixer.md); the two inverters a stage draw only
leakage.

### The bypass switch at ss_cold (review F2)

The switch alone (bench ifsw, benches/ifsw.sp: a DC deck of the first
stage's switch, 24/0.15 um, with one end at the VCM the cell sets at the
corner, biased by iref, and the other 5 mV above and below; beside it the
same NMOS with its body on VSS and review E3's PMOS), and the first stage's
gate-to-VCM resistance in the cell (RB 300 kohm in parallel with the switch,
from the real part of the input impedance; READY low, then high), `signoff
sim signoff/wurx.toml ifsw --corner C`, schematic, 2026-12-23:

| corner | VCM | switch alone: on | its Vt (body on VCM) | VDD - VCM - Vt | off, 0.3 V across | body on VSS instead | review E3's PMOS 10/0.35 alone | gate to VCM in the cell, READY low (rows if_switch_on, if_switch_on_mismatch: at most 20) | READY high (row if_switch_off, at least 200) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.954 V | 0.176 kohm | 0.726 V | +0.12 V | 0.31 pA | 0.63 kohm | 13.4 kohm | 0.176 kohm | 297 kohm |
| ss_cold | 0.938 V | 4.47 kohm | 0.790 V | -0.11 V | 0.30 pA | 326 kohm | 242 kohm | 4.42 kohm | 318 kohm |
| ss_hot | 1.002 V | 2.46 kohm | 0.693 V | -0.08 V | 3.3 pA | 64 kohm | 4.54 kohm | 2.46 kohm | 337 kohm |
| ff_hot | 0.984 V | 0.086 kohm | 0.679 V | +0.32 V | 3.3 pA | 0.13 kohm | 3.80 kohm | 0.086 kohm | 271 kohm |

At the slow corners the switch works just under its threshold (moderate
inversion) and conducts by its width. Over 30 mismatch samples (`--samples
30`, the cell's and the switch's own draws), the gate's resistance to VCM is
2.23 to 10.18 kohm at ss_cold (mean 4.76; the switch alone 2.23 to
9.01 kohm) and 1.46 to 4.43 kohm at ss_hot (mean 2.54). The spread comes
from VCM (0.907 to 0.969 V at ss_cold, sigma 17.6 mV: the replica MR's and
RX's mismatch), which sets the switch's Vgs; the switch's own Vt moves by a
sigma of 3.1 mV. In weak inversion the resistance moves by e per n UT of
Vgs, here about 46 mV of VCM at ss_cold (4.2 to 9.9 kohm for VCM 40 mV up,
a DC sweep of a 16/0.5 switch).

Row if_switch_on's 20 kohm comes from the settling: with the first stage's
4.3 pF (Cc and Cg) it is 86 ns, 23 time constants inside the 2 us between
VCM's fall and READY at the earliest corner (ff_hot, READY 2.18 us after
enable); review E3's PMOS, 120 kohm in the cell at ss_cold (about 0.5 us
with RB, 1 us alone), left the first gates 14 mV above their final at READY.
Row if_switch_on_mismatch holds the same limit over 30 samples at ss_cold,
where the switch is weakest; the worst sample has a factor of 2 in hand.

Sizing: at ss_cold a 16/0.5 NMOS gives 4.2 kohm on 8 um2 of gate, 24/0.15
4.5 kohm on 3.6 um2 (the short device's Vt is higher, but per ohm it has
half the gate); the gate area is the channel charge that kicks the gates at
the release, so L = 0.15. A 16/0.15 switch (6.5 kohm nominal) reached
15.3 kohm over the 30 samples at ss_cold, too near the row.

A PMOS in parallel (review E3's 10/0.35, gate READY, body on VCM, the
transmission gate) was tried and left out: it is 242 kohm at ss_cold, where
the bypass is needed, and helps only at ss_hot (1.6 against 2.5 kohm). Six
of its gates on READY slowed READY's edge to 19.6 ns (11.7 ns without,
ss_cold, 10 to 90 %), and turning off first on that slow edge its holes and
its n-well's coupling lifted VCM by 1.8 mV and the first gates by 1.3 mV in
the last 100 ns before READY, left to settle through RB: the first gates
sat 1.3 mV under their level at READY - 10 ns still 300 ns after it, against
0.3 mV without it (scratch copy of bench settle, below).

Settling over mismatch, bench settle, if_settle_pct (node), `signoff sim
signoff/wurx.toml settle --corner C --samples 0|30`, lna and mixer extracted,
the rest schematic, 2026-12-23 (rows if_settle, at every corner, and
if_settle_mismatch, 30 samples at ss_cold and ss_hot, at most 2 %). The PMOS
column is the design before review F2 (commit 2751f19; its ss_cold nominal and
modelif runs were repeated here with the same figures); the native column is
the dropped attempt (docs/failures/if-settle-switch-off-cold.md):

| run | PMOS bypass (before) | native 3.3 V NMOS (dropped) | nfet_01v8, body on VCM (after) |
|---|---|---|---|
| tt, nominal | 0.103 (1) | 0.032 (2) | 0.048 (2) |
| ss_cold, nominal | 1.324 (2) | 0.081 (5) | 0.109 (5) |
| ss_hot, nominal | 0.210 (3) | 0.141 (2) | 0.083 (3) |
| ff_hot, nominal | 0.096 (2) | 0.030 (2) | 0.061 (2) |
| ss_cold, 30 samples | 0.68 to 2.32, mean 1.43; 3 over 2 % (node 2, node 3 close behind) | 0.076 to 0.476, mean 0.20 | 0.097 to 0.538, mean 0.23 (node 5 in 15, 2 in 8, 1 in 6, 3 in 1) |
| ss_hot, 30 samples | 0.17 to 0.74, mean 0.36 | 0.047 to 0.739, mean 0.30 | 0.050 to 0.745, mean 0.33 (nodes 1 and 2 in 13 each, 3 in 4) |

On the whole chain of issue 16 (review F1's detector and F3's LNA merged),
the clean-clone CI run of 2a82215 (2026-12-23) read row if_settle_mismatch
at 0.083 to 0.892 % over the 60 samples (worst ss_hot sample 13) and the
nominal row if_settle at 0.058 to 0.107 % (ss_cold worst); the columns above
are the development runs of the ifamp change alone.

Before, the first gates sat 14 mV above their final 10 ns before READY at
ss_cold and relaxed through RB (1.3 us), dragging the mixer side through Cc.
What is left over mismatch is the mixer side (nodes 1 and 2) and the middle
stage's gates: RFM held at the copy divider's ratio, which is 0.6 % or less
from the main divider's nominally (docs/mixer.md) but carries its own
mismatch, relaxes after READY through RFM's 43 kohm. One settle run takes
4.0 s of CPU (ngspice, one thread, ss_cold, user and system); the 60 runs of
row if_settle_mismatch about 4 CPU-minutes; one ifsw run 0.7 s.

Release kick at READY (scratch copy of bench settle with a 1 ns step limit
to 3.6 us and probes on each VCM, each stage's gates, the mixer side, DET,
THR and FLAG; lna and mixer extracted; READY's edge 13.7 ns at ss_cold,
7.6 ns at ff_hot, 10 to 90 %), change from 10 ns before READY, peak within
500 ns, at 22 ns and at 300 ns, in mV (the peak is the larger of the rise
and the fall), 2026-12-23:

| node | ss_cold: peak, 22 ns, 300 ns | ff_hot: peak, 22 ns, 300 ns | native (dropped), ss_cold / ff_hot peak | PMOS (before), ss_cold / ff_hot peak |
|---|---|---|---|---|
| first stage's VCM | -49.4, -1.04, -0.54 | -49.2, -0.25, -0.24 | -6.64 / -9.04 | not probed |
| first gates, common mode | -15.3, +0.55, -0.09 | -25.5, +0.01, +0.06 | -3.40 / -2.91 | -5.35 / +4.40 |
| middle gates | -7.85, -0.32, -0.27 | -15.0, -0.91, -0.45 | -1.81 / +0.59 | -4.45 / +2.28 |
| last gates | -1.47, -0.09, -0.42 | -2.17, -0.15, -0.19 | -2.24 / -1.45 | +6.33 / +9.92 |
| mixer side | -11.1, +0.39, -0.14 | -20.7, -0.01, +0.12 | -2.03 / -2.88 | -2.37 / +3.24 |
| DET | +0.32, +0.04, +0.25 | +0.16, +0.02, +0.13 | +0.32 / +0.23 | +0.32 / -0.23 |
| THR | +0.30, +0.05, +0.23 | -0.15, +0.02, +0.12 | +0.30 / -0.21 | +0.30 / -0.41 |

The peaks are larger than with the native switch: the 1.8 V switch carries
more channel charge (3.6 um2 of thin oxide, against 1 um2 of thick), and its
body is VCM, so its gate couples into VCM as well. They are gone by 22 ns:
the first gates are within 0.6 mV of their level before READY at 22 ns and
within 0.1 mV at 300 ns. DET and THR move together by the slow drift seen
with every bypass (+0.25 mV at 300 ns at ss_cold), at most 0.32 mV; FLAG at
most 0.59 mV (ss_cold) and 1.01 mV (ff_hot). No differential step on the
nominal part (under 11 uV at every gate pair and IFO). Three mismatch samples
at ss_cold (1 to 3): differential blip at the first gates at most 0.34 mV
peak (0.017 mV at 22 ns), at IFO at most 8.9 mV peak, 1.19 mV at 22 ns and
0.15 mV at 300 ns, so no step is left; DET and THR at most +0.35 mV,
together; FLAG at most 0.60 mV. The native switch's blip at IFO was at most
1.8 mV.

How the kick was brought down (same scratch copy, first gates' common mode,
ss_cold / ff_hot): a 16/0.5 switch with half-size dummies and a 1/0.15 XRDN
gave peaks of -18.7 / -48.7 mV and -1.03 / -5.26 mV at 22 ns, VCM -106 /
-116 mV; 24/0.15 took the ff_hot peak to -34 mV. With the switch at the last
stage as large, its kick went straight to IFO: DET +0.29 and THR +0.40 mV at
ff_hot, against +0.16 and -0.15 mV with the minimal one. XRDN at 0.5/2 um
(RDB's fall 5 ns against 1.7 ns) lets VCM's stacks take more of the charge
while the gates still follow VCM: peaks -15.3 / -25.5 mV against -20.2 /
-35.0 mV, VCM -49 mV against -77 / -88 mV. The dummy at 7/12 of the switch
leaves the first gates +0.55 / +0.01 mV off at 22 ns, against -1.30 /
-3.34 mV at a half and +10.0 / +16.6 mV at full size: while the switch turns
off, part of the VCM side's charge reaches the gates too.

Cutting the fast stacks after READY (review F's minor list, 0.22 mW): tried in
a scratch copy with the fast stack on its own node, joined to VCM by a switch
(the native NMOS of the dropped attempt) while READY is low and left running
once disconnected (so that no cut race could enter): if_settle_pct 0.40 (tt),
0.48 (ss_cold), 0.60 (ss_hot), 0.38 % (ff_hot) nominal, and over 30 samples up
to 1.70 (tt), 1.94 (ss_cold), 2.16 (ss_hot) and 1.35 % (ff_hot). At the
release the gates are left at the two stacks' joint level and must settle
through RB to the slow stack's own, which differs by the stacks' offset and
mismatch. Not kept: the stacks stay on while enabled.

Bench settle (benches/settle.sp: the whole receiver, both mixer switches on,
no tone, EN at 0.1 us, run to 20 us at steps up to 10 ns; lna and mixer
extracted, the rest schematic; row if_settle, at most 2 %). if_settle_pct is
the worst of the eight IF common modes (benches/if_nodes.inc) at 3.1 us
against its value at 20 us; if_settle_node names it (1 mixer outputs, 2 filter
outputs, 3 first gates, 4 first outputs, 5 middle gates, 6 middle outputs,
7 last gates, 8 IFO). `signoff sim signoff/wurx.toml settle --corner C`,
2026-12-23:

Error of each common mode at 3.1 us against 20 us, in %, and the worst:

| corner | 1 mix | 2 flt | 3 g1 | 4 o1 | 5 gm | 6 om | 7 g2 | 8 ifo | if_settle_pct (node) | READY us |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.046 | 0.048 | 0.038 | 0.001 | 0.029 | 0.001 | 0.001 | 0.001 | 0.048 (2) | 2.458 |
| ss_cold | 0.056 | 0.046 | 0.074 | 0.015 | 0.109 | 0.016 | 0.025 | 0.007 | 0.109 (5) | 2.726 |
| ss_hot | 0.027 | 0.050 | 0.083 | 0.016 | 0.037 | 0.013 | 0.015 | 0.006 | 0.083 (3) | 2.867 |
| ff_hot | 0.003 | 0.061 | 0.006 | 0.004 | 0.000 | 0.004 | 0.019 | 0.005 | 0.061 (2) | 2.182 |

Met at the four corners (at most 2 %), with the bypass of review F2
(`signoff sim signoff/wurx.toml settle --corner tt,ss_cold,ss_hot,ff_hot
--samples 0`). With the former PMOS bypass the same runs gave 0.103 (tt),
1.324 (ss_cold), 0.210 (ss_hot) and 0.096 % (ff_hot), the worst at ss_cold on
the mixer side and the first gates, which the switch, nearly off there, left
14 mV above their final at READY. Mismatch: the table in the section above.
At the crossing corners (`signoff sim signoff/crossings/wurx-crossings.toml
settle ifsw --samples 0`, nominal part, 2026-12-23): if_settle_pct 0.035
(x_ss_cold_hv), 0.111 (x_ff_hot_lv), 0.060 (x_ss_rc_low), 0.054 %
(x_ff_rc_high), against 0.11 to 0.57 % with the PMOS bypass (docs/review.md,
E3); the gate's resistance to VCM 0.082, 0.77, 0.31 and 0.11 kohm with READY
low and 246 to 349 kohm with READY high.

Bench rx: settle_ifcm_pct is now the worst of the same eight common modes at
3.1 us against each one's mean of 3.6 to 4.1 us (row settle_ifcm), with the
LO running; ifcm_node names it.

| corner | settle_ifcm_pct (node) | settle_det_pct | edge_ns | false_edges | ready_us | power_mw |
|---|---|---|---|---|---|---|
| tt | 0.075 (5) | 0.0033 | 109.9 | 0 | 2.463 | 5.202 |
| ss_cold | 0.475 (5) | 0.023 | 121.5 | 0 | 2.730 | 3.271 |

`signoff sim signoff/wurx.toml rx --corner C --samples 0`, -45 dBm, lna and
mixer extracted, 2026-12-23. At -10 dBm (rows wake_strong, quiet_strong):
104.4 ns, 0 false edges (tt); 134.5 ns, 0 (ss_cold). No FLAG edge beyond the
tone's at the release of the fast path (false_edges counts the whole run). Active power at tt is
5.202 mW against 4.948 mW in the datasheet before the path (at most 6 mW):
the three second VCM stacks' 0.22 mW and the mixer's copy. Not run: rx at
ss_hot and ff_hot with the path in.

## Review F4: IF gain (issue 17)

The model's sensitivity (stretch row `sensitivity`, at most -65 dBm) read
-64.6 dBm at tt and -63.2 dBm at ss_hot after the package took 5 to 6 dB of
LNA gain; the threshold (Voff plus 3 sigma of the slicer, about 22.5 mV at
DET), not noise, sets it, so the brief was +4 to +6 dB of small-signal IF
gain ahead of the detector at every corner, for the least cost.

**Kept, after the LNA's retune was merged (issue 17).** The sizes this
section weighs below (both pairs at L = 0.25, the middle RL 7.35 kohm,
+4.9 dB) gave the model -69.9 to -69.0 dBm with review F4's LNA, but bench
strong then read 203.6 ns at ss_hot (row wake_strong, at most 200 ns):
every dB ahead of the limiter costs some 5 ns of the -10 dBm off edge there
(docs/failures/ifamp-f4-strong-offedge.md, with the candidates run). Kept:
the middle stage's pair at L = 0.25 with RL 4.2 kohm and Cband 0.24 pF
(wcb 11) as before, the first stage as before issue 17 (L = 0.15): bench
model (`signoff sim signoff/wurx.toml model --corner
tt,ss_cold,ss_hot,ff_hot --samples 0 -j 4`, 2026-12-24, lna and mixer
extracted, the rest schematic) if1_gain_db 14.80 / 14.74 / 15.03 / 14.73,
ifm_gain_db 14.80 / 14.55 / 15.13 / 14.90 (13.63 / 13.40 / 13.81 / 13.76
before), if2_gain_db 11.48 / 11.54 / 12.09 / 11.18 dB (tt / ss_cold /
ss_hot / ff_hot), noise_ifo_mv 11.8 / 9.0 / 13.3 / 13.6, sensitivity_dbm
-66.9 / -66.6 / -66.2 / -65.8; bench strong 182.6 ns at ss_hot and 176.4 ns
at ss_cold (a scratch worktree holding the same tree, 2026-12-24). The rest
of this section is the first cut's record, kept for its equations and
candidates; the clean-clone CI run's figures are in docs/datasheet.md.

Equation (each stage at 20 MHz): A = gm (RL ‖ ro ‖ Zload) Cc/(Cc + Cg), and
for a resistively loaded pair the limited swing a side is Itail RL, so gain
over swing is gm/Id (section above). Figures below: a scratch copy of the
model's IF deck (bench modelif's circuit: iref, iffilt from 300 ohm a side,
wurx_if, cmp; operating point and AC; schematic; build/scratch, 2026-12-24)
unless a bench is named.

| tt, 100 uA a side | gm | ro | RL | Zload at 20 MHz | RL ‖ ro ‖ Zload | stage gain |
|---|---|---|---|---|---|---|
| first, before (L 0.15) | 2.26 mS | 10.1 kohm | 4.2 kohm | about 25 kohm (middle gate via Cc) | 2.64 kohm | 14.88 dB |
| first, now (L 0.25) | 2.25 mS | 31 kohm | 4.2 kohm | about 20 kohm (Cg 0.17 pF) | 3.12 kohm (hand +1.4 dB) | 16.11 dB |
| middle, before (L 0.15) | 2.26 mS | 10.1 kohm | 4.2 kohm | about 10 kohm (last stage: RB 8 kohm behind 1.8 pF) | 2.3 kohm | 13.63 dB |
| middle, now (L 0.25) | 2.25 mS | about 28 kohm | 7.35 kohm | about 10 kohm | 3.7 kohm (hand +4.1 dB) | 17.42 dB |

The short pair's ro (10 kohm at L = 0.15, the kit's DIBL; 7.4 kohm at
ff_hot) is why RL alone could not do it (docs/failures/ifamp-gain-short-pair-ro.md):
at L = 0.25 um (W 150 um, W/L 600) ro is 30 to 42 kohm over the corners, gm
within 1 %, Cgg 0.17 pF against 0.08 pF. The replica MR stays at L = 0.15:
VCM does not move (bench ifsw: 0.954 / 0.938 / 1.002 / 0.984 V at tt /
ss_cold / ss_hot / ff_hot, as before), so the RB bypass keeps its overdrive
(row if_switch_on: 0.176 / 4.42 / 2.46 / 0.086 kohm, the same as before); the
longer pair's Vgs, about 60 mV more, comes out of the tail's headroom (tail
Vds 0.26 V at tt and 0.20 V at ss_cold against its Vdsat 0.14 and 0.10 V).

Where the RL goes: not at the first stage. The first stage's limited swing
(Itail RL) is what the middle stage's gates see; with RL 5.25 kohm there the
gates swung to 0.35 V against VCM 0.98 V, forward-biased the bypass switch's
junctions on the p-well at VCM, and the rectified charge missed row
wake_strong at ff_hot (docs/failures/ifamp-f4-strong-rectification.md). The
middle stage's swing goes to the limiting stage, whose bypass is minimal
(wsw = 1) behind RB 8 kohm. The middle RL is 7.35 kohm (its pair's Vds at
ss_hot about 0.42 V, out 0.73 V), Cband 0.13 pF, its RB 100 kohm as before:
the middle gates' residue after a -10 dBm burst now passes a gain 1.55 times
larger. RB 200 kohm (tau 0.87 us) took the part the limiting stage's fast
coupling passes back down (scratch strong at ff_hot 124.9 against 134.1 ns;
signoff strong ff_hot 128.5 ns) but missed row if_settle_mismatch: 0.16 to
4.83 % over 30 samples at ss_cold, 7 over 2 %, all at node 5, the middle
gates settling through RB after READY (`signoff sim signoff/wurx.toml settle
--corner ss_cold --samples 30 -j 1`, 2026-12-24); with RB 100 kohm the same
run reads 0.100 to 0.533 % (row met; 0.097 to 0.538 % before review F4).

Band (each stage's -3 dB edge from its own peak, scratch AC): first 52 MHz
(tt), 46 (ss_cold), 44 (ss_hot), 66 (ff_hot); middle 24, 16, 18, 35 MHz
(before: 63 and 46 MHz at tt and ss_cold): the middle stage is now past its edge at
ss_cold, 3.3 dB under its own peak at 20 MHz, which bench modelif's 20 MHz
figure includes.

Candidates (first plus middle stage gain at 20 MHz against before: 28.51 /
28.25 / 28.96 / 28.55 dB at tt / ss_cold / ss_hot / ff_hot; scratch AC
unless a bench is named):

| candidate | tt | ss_cold | ss_hot | ff_hot | kept? |
|---|---|---|---|---|---|
| RL 6.3 kohm both (lrl 36), L 0.15 | +2.6 dB | - | +2.4 | - | no: ro (failure note) |
| RL 8.4 kohm both (lrl 48), L 0.15 | +3.5 | - | +2.8 | - | no: ro; pair Vds 0.29 V at ss_hot |
| L 0.18 both, RL 4.2 kohm | +0.95 | - | - | - | no: ro 16.7 kohm |
| L 0.25 both, RL 4.2 kohm | +2.45 | - | - | - | no: too little |
| L 0.25 both with the replica at 0.25, RL 6.3 kohm | +6.5 | - | +6.2 | - | no: VCM +62 mV, the bypass's Vgs |
| L 0.25 both, RL 5.25 kohm, Cband 0.13 pF (first cut, 3915ca6) | +4.99 (modelif) | +4.95 | +5.19 | +4.94 | no: wake_strong at ff_hot 243.1 ns |
| the same, RB 500 / 200 kohm | same gain | | | | not run on signoff; scratch strong ff_hot 119.2 ns, rectification left |
| L 0.25 both, first RL 4.2, middle RL 7.35 kohm, RB 100 kohm (kept) | +4.92 (modelif) | +4.81 | +4.89 | +4.94 | yes; scratch strong ff_hot 134.1 ns, 0 false edges, followers' gates -67 to -92 mV after the bursts |
| the same, middle RB 200 kohm (a69f07c) | +5.01 (modelif) | +4.90 | +4.98 | +5.03 | no: if_settle_mismatch 4.83 % at ss_cold; strong ff_hot 128.5 ns |
| a fourth stage (about 0.4 mW, +12 dB) | - | - | - | - | not tried: a sixth iref output, another residue in the strong path, more than asked |

Figures of commit a69f07c (middle RB 200 kohm; the gains, ifsw and the model are the kept design's within the AC's and the operating point's reach, RB carrying no DC and its 20 MHz load under 0.1 %: scratch AC, kept design, tt 16.01 / 17.42 dB), schematic IF chain, lna
and mixer extracted where the bench takes them, `signoff sim
signoff/wurx.toml BENCH --corner C --samples 0 -j 1`, 2026-12-24:

- modelif, kept design (da44116): if1_gain_db 16.012 / 15.882 / 16.393 /
  15.972, ifm_gain_db 17.420 / 17.172 / 17.454 / 17.521, if2_gain_db as
  before: +4.92 / +4.81 / +4.89 / +4.94 dB over the two stages (rows if1_gain,
  ifm_gain, if2_gain met); the model bench was not rerun on it (its first
  stage is 0.1 dB under a69f07c's);
- modelif, a69f07c: if1_gain_db 16.107 / 15.981 / 16.489 / 16.062, ifm_gain_db
  17.419 / 17.170 / 17.453 / 17.521, if2_gain_db 11.475 / 11.542 / 12.094 /
  11.179 dB (tt / ss_cold / ss_hot / ff_hot), against 14.883 / 14.850 /
  15.147 / 14.794, 13.634 / 13.398 / 13.812 / 13.757 and the same if2
  before: +4.90 to +5.03 dB over the two stages;
- model, tt: sensitivity_dbm -68.7 (before -64.6), gain_db 64.82,
  chain_gain_db 65.57, gain_err_db 0.75, noise_ifo_mv 15.86, if_gain_db
  45.00, voff_mv 17.19, hyst_mv 5.35;
- model, ss_hot: sensitivity_dbm -67.3 (before -63.2), gain_db 63.38,
  chain_gain_db 63.78, gain_err_db 0.40, noise_ifo_mv 17.93, if_gain_db
  46.04; the first cut (3915ca6) read -68.7 (tt) and -67.4 dBm (ss_hot);
- ifsw: gate_r_on_kohm 0.176 / 4.423 / 2.463 / 0.086, gate_r_off_kohm
  295.7 / 315.9 / 335.1 / 270.1 (rows if_switch_on, if_switch_off met);
- settle: if_settle_pct 0.058 (node 5) / 0.615 (5) / 0.188 (2) / 0.052 (2)
  against 0.048 / 0.109 / 0.083 / 0.061 % before (row if_settle, at most
  2 %, met): the middle gates (node 5) now settle through RB 200 kohm and
  the larger Cg after READY; with RB 100 kohm (kept) 0.106 % at ss_cold
  nominal and 0.100 to 0.533 % over 30 samples (row if_settle_mismatch met);
- strong at ff_hot: edge_ns 128.48, false_edges 0 (114.41 ns before,
  docs/convergence.md; the first cut 243.09 ns); with RB 100 kohm (kept) a
  scratch copy of the same deck read 134.08 ns, 0 false edges (not a signoff
  run); at ss_hot a69f07c read 189.31 ns, 0 false edges, and the first cut 186.40 ns
  (161.48 before): 11 ns from the row's 200 ns, the kept design not run there;
- fault if_load_halved (tests/faults/if_load_halved.patch) remade on the
  new context of wurx_if, the same deliberate bug (the limiting stage's RL at
  half length); every patch under tests/faults applies (`git apply
  --check`); the fault's run was not repeated;
- active power: the stages' currents are unchanged (same tails and bias
  branches); rx.power_mw not rerun.

Not run with the kept design: rx, burst (rows wake_offset, quiet_offset and
the wake_sens_* pairs, whose levels follow the model's sensitivity), back,
ripple and ripple_mismatch, backtrain (pending envdet-train-gap), strong through signoff with the kept
design at any corner (scratch ff_hot only), model at ss_cold and ff_hot, if_settle_mismatch beyond the
runs named above, noise (.noise) of the chain, mismatch of the gain, the
crossing corners.

## Current

Back end with iref (back_ac, idd_ua): 584 uA at tt, 419 (ss_cold), 598
(ss_hot), 792 (ff_hot); the two stages are about 450 uA of it at tt.
Power-down current of the whole receiver (pdown, schematic, 85 C): 0.20 uA
at ff_hot, 0.03 uA at tt; with the fast-settle path 0.203 uA (ff_hot) and
0.028 uA (tt), `signoff sim signoff/wurx.toml pdown --corner ff_hot,tt`,
2026-12-23. Its first version drew 192 uA at tt in power-down: the second
stack's foot was gated by not-READY, high in power-down, where VCM is tied to
VDD (docs/failures/if-settle-switch-body.md).
With the bypass of review F2, the same bench at the four corners: 0.02816 uA
(tt), 0.00553 (ss_cold), 0.00553 (ss_hot), 0.2026 uA (ff_hot), all at 85 C,
against 0.02814, 0.00552, 0.00552 and 0.2026 uA with the PMOS bypass
(`signoff sim signoff/wurx.toml pdown --corner tt,ss_cold,ss_hot,ff_hot
--samples 0`, lna and mixer extracted, 2026-12-23). In power-down the
switches are off with gate, ends and well at VDD, the dummies off (gate 0 V,
both ends at VDD), and each stage's two inverters leak through one off
device each.

Other benches rerun with the bypass of review F2, each against the same run
with the PMOS bypass, four corners, nominal part, 2026-12-23, lna and mixer
extracted: supply (rows supply_flag, supply_ready_ramp, supply_ready_dip: 0
FLAG edges, READY 2.171 to 2.846 us after the ramp and 2.186 to 2.872 us
after the dip, 1.3 to 5.5 ns earlier than before: READY no longer drives six
PMOS gates); back (`signoff sim signoff/notes/wurx-notes.toml back --corner
tt,ss_cold,ss_hot,ff_hot --samples 0 --at vif=0.02,0.84`: 0 false edges at
every corner and level; worst edge 101.2 to 161.0 ns at 0.02 V, each within
0.4 ns of before, and 125.8 to 197.3 ns at 0.84 V, up to 2.0 ns later than
before (ss_hot 195.3 to 197.3 ns); the gates' and IFO's offset after the
-10 dBm burst up by up to 6.8 % (ss_hot: 41.1 to 43.9 mV at the gates,
216.6 to 229.9 mV at IFO; 3.3 % or less at the other corners); DET step,
swing, ripple and supply current within 1.7 % of before; its own settle
figures equal or lower); modelif (gains
14.79 to 15.15, 13.40 to 13.82 and 11.23 to 12.17 dB, against 14.91 to 15.27,
13.50 to 13.91 and 11.22 to 12.16 dB: the switch and its dummy add about
50 fF to each gate of the first and middle stages, -0.12 dB at the first and
-0.10 dB at the middle stage; rows if1_gain, ifm_gain, if2_gain met at
10 dB). The larger offset at -10 dBm and ss_hot is not traced further: the
switch's n+ ends on the p-well at VCM are forward biased when a gate swings
more than about 0.5 V under VCM, and the first cut's native switch (body on
VSS) gave 41.06 mV there.

## Not run

Fast-settle path (reviews E3, F2): mismatch samples at the crossing corners
on bench settle; rx, rx_offset and the model bench with the bypass of review
F2 (the rx table above is the PMOS bypass's); mismatch of the release kick
beyond three samples at ss_cold, and the kick at tt and ss_hot; the drawn
switch (the ifamp is not drawn yet; it needs the deep n-well around the
switches). The mismatch of the mixer's copy divider and of VCM's two stacks
is inside row if_settle_mismatch (30 samples at ss_cold and ss_hot).

Noise (.noise) of the IF chain, before and after the middle stage (the
noise at the detector rises with the gain; the model, wurx/model.py, weighs
the false-wake rate); mismatch of the gain; with the middle stage: the back
tables above at 15 to 35 mV (they are the two-stage chain's), the crossing
corners (docs/crossings.md), the rx mismatch rows beyond samples 1 to 3 at
tt (-45 dBm, LNA and mixer extracted: 109.1, 104.5, 113.1 ns, no false
edge).
