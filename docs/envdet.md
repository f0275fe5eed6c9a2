# envdet: source-follower squaring detector, a 40 MHz notch, and a replica threshold

Cell `cells/envdet.spice`, `.subckt envdet INP INN FLAG DET THR VDD VSS IBP ENB READY`,
inside `wurx_if` (cells/wurx.spice) after the last (limiting) ifamp. Every figure is
a schematic simulation (ngspice, kit models, junction areas, estimated wire
loads) of a committed bench run through signoff, biased by the real `iref`
(review D6), on the three-stage IF chain, 2026-12-23, with the notch of
review E4 and the AC-coupled followers of review F1 unless a line says
otherwise ("before F1": the same tree with the DC-coupled followers and the
20 uA sink, cells/envdet.spice as it was, run the same day on the same
benches):

- `back` (benches/back.sp, `signoff sim signoff/notes/wurx-notes.toml back
  --corner C --at vif=V`): iref, iffilt fed from 300 ohm per side, wurx_if
  (the three ifamp stages and envdet), cmp, FLAG 50 fF; a keyed 20 MHz IF,
  three bursts of 300 ns at the rx bench's times; parameters vif (peak
  differential IF at the iffilt input) and ph (IF phase at the key edges).
  It prints ripple_mv at DET (the comparator's input) and ripple1_mv at
  DETA (the followers' node), h_mv at THR in the burst;
- `slicer` (benches/slicer.sp): the same back end at rest, the comparator's
  THR input ramped (docs/cmp.md);
- `ripple` (benches/ripple.sp, `signoff sim signoff/wurx.toml ripple
  --corner ss_cold,ss_hot,ff_hot`, 30 mismatch samples by the row): the same back
  end from its operating point, one 20 MHz burst at vif = 2 mV; ripple_mv,
  h_mv and their ratio ripple_h in the back bench's window (review F1);
- `backtrain` (benches/backtrain.sp, signoff/notes): the back bench's
  circuit through forty bursts of 300 ns on and off at one IF phase;
  first, last and worst flag delays, false edges, and creep_mv (DET's rest
  before the last burst less before the first);
- `rx`, `rx_offset` (benches/rx.sp, rx_offset.sp): the whole receiver, lna
  and mixer extracted; they print ripple_mv and hyst_mv at the comparator's
  inputs.

Hand figures are marked "hand"; U below is a hand figure from the followers'
weak-inversion slope, n UT with n about 1.4 (37 mV at tt, 32 mV at -40 C,
43 mV at 85 C), not a simulated one.

## Circuit

- Detector: followers MF1/MF2 (40/0.5 um, 4 fingers), 12 uA each at rest,
  into DETA with CD = 4.61 pF (MIM) and the 24 uA sink MSD (2.4 x MD). With
  the notch's 0.8 pF (2C + C + C, which DETA sees at the envelope's
  frequencies) DETA carries 5.44 pF: envelope pole about 18 MHz at tt (hand),
  off edge's ramp I/C 4.4 mV/ns. (Before F1: 20 uA, 15 MHz, 3.7 mV/ns.)
- AC coupling (review F1): the followers' gates GFP/GFN are fed from the
  last ifamp's outputs INP/INN through Cc = 3.6 pF (MIM 42.4 x 42.4 um, a
  side) and held at CMX: by two PMOS switches (0.5/0.3 um) while READY is
  low (power-down and start-up: the gates follow CMX within about 80 ns, and
  Cc takes up the IF outputs' DC offset), and through RG1 + RG2 = 200 kohm +
  400 kohm of res_high_po after (tau 2.2 us, hand). So the squarer sees the
  limiting stage's output with no DC offset (section below). Cc against the
  gate's own 0.1 pF: 3 % of the swing; RG against the IF output's 2.2 kohm:
  0.3 % (hand). Cc's bottom plates (met3) are on INP/INN, with 60 fF a side
  estimated to substrate (twice Magic's sky130A met3 figure, 29 fF).
- Notch (review E4): a twin-T between DETA and DET, the comparator's input:
  R = 21.8 kohm twice in series (res_high_po, 0.35 x 18.5 um) with 2C =
  0.4 pF from their midpoint to VSS, C = 0.2 pF twice in series (MIM 10 x
  10 um) with R/2 = 10.9 kohm from their midpoint to VSS. The null is at
  f0 = 1/(2 pi R C) = 36.6 MHz at tt (hand); DC passes at unit gain through
  2R (no DC current: the comparator's gate is the load).
- Replica: RCM = 100 kohm from each of INP, INN to CMX (the IF common mode);
  followers MR1/MR2 (32/0.5 um) at 6 uA each into THR with CR = 2.72 pF and
  the 12 uA sink MSR (1.2 x MD). CR/12 uA = (CD + 0.8 pF)/24 uA (same C/I,
  review R5). The replica's lower current density puts THR above DET by
  Voff = U ln 1.6. THR has no notch and no resistor (below).
- Hysteresis: MHS (switch on FLAG) and MH (1.8/2 um, 2.28 uA) add to THR's
  sink while FLAG is high: THR falls by h = U ln 1.19.
- Bias: MD (8/2 um) takes the 10 uA at IBP.
- Power-down: IBP tied to VSS; DETA (and DET through 2R) and THR tied to
  VDD; the followers' gates sit at CMX = VDD through the READY switches
  (READY is low, and the ifamp carries no current), so nothing conducts.

## Why a notch (review E4)

Near the model's sensitivity the ripple at DETA, the IF's second harmonic,
is 42 to 79 % of the step (15 to 24 mV peak to peak on a 30 to 39 mV step,
back at vif 2 mV), against h = 3.7 to 6.7 mV. While DET's mean sits at the rising threshold,
a ripple deeper than h takes DET under the falling threshold after FLAG
has set: FLAG chatters (docs/failures/envdet-onedge-chatter.md). The ripple
must come down by 4x at the least, more with margin, at every corner.

Anything between DETA and the comparator also delays the off edge: DET
lags the ramp at I/C and must then settle to Voff - h over rest. The design
before gave an off edge of 157.7 ns at ss_hot at vif = 0.84 V (the -10 dBm
level; the rx row wake_strong 133.9 ns), so some 40 ns were to spend.

- One RC pole takes the 40 MHz down by 1/(2 pi 40 MHz tau2) and costs about
  2 tau2 of off edge. The kit's RC spread (R +-15 %, C +-11 %) puts the
  shortest tau2 at ff_hot, where the ripple is largest, and the longest at
  ss_hot, where the off edge is slowest: no tau2 held both
  (docs/failures/envdet-single-pole-delay.md: the ripple at ff_hot was
  0.70 h with ss_hot's off edge at 217.8 ns, or 0.84 to 1.3 h with it at
  180 to 192 ns).
- The same RC on THR (so that THR tracks DET) let the comparator's kickback
  pull THR 14 mV down at the off edge (docs/failures/envdet-thr-kickback.md):
  THR carries no ripple and keeps the replica followers' 3 kohm (3.7 before F1) with
  2.72 pF.
- The twin-T nulls the 40 MHz and lets the envelope through with about the
  delay of its low pole (0.27 f0, about 10 MHz, hand): over the corners'
  RC spread its null moves from about 32 (ss_hot) to 50 MHz (ff_hot) (the
  coarsest reading of the model bench's AC, 20 points a decade) and the
  40 MHz stays 9x (ss_hot) to 58x (tt) down (back, below). f0 sits under 40 MHz so that ff_hot (RC low,
  null above) and ss_hot (RC high, null below) come out alike.


The notch's shunt legs (2C and R/2) return to VDD, not VSS. With them on VSS
the crossings' supply dip (VDD from 1.8 to 1.0 V in 0.1 us, bench supply)
made FLAG pulse once at three crossings: DETA and THR follow VDD one to one,
THR at once and DET only through the notch's low-pass path, some 0.1 V
behind (docs/failures/envdet-notch-supply-lag.md). On VDD the legs move with
the supply and DET with them; for the signal VDD and VSS are both AC ground,
so the figures below (run with the legs on VSS) stand for the notch as it
is; the receiver's rows of README.md were run with the legs on VDD.

## The limiting stage's offset and the AC coupling (review F1)

Before F1 the followers' gates sat on the last ifamp's outputs. That stage's
output offset d (sigma about 6 to 9 mV: its pair's and loads' mismatch times
its gain) puts the squarer's input at d + a sin(wt), and its output
U ln cosh((d + a sin)/U) then carries the IF fundamental, about d times a
(hand). The notch, tuned to 2 x IF, passes 20 MHz with about 2.3x loss, so
the ripple at DET grew with the sample's offset. Now the gates take only the
IF through Cc; their DC is CMX for both, and what is left of d is the
followers' own Vt mismatch (0.53 mV, Pelgrom, hand)
(docs/failures/envdet-if-offset-ripple.md).

Ripple at DET over h at the sensitivity's IF level, bench `ripple`
(vif = 2 mV), 30 mismatch samples, schematic, 2026-12-23; the row
ripple_mismatch of signoff/wurx.toml (max 1, every sample). The draws of
iref and the ifamp stages (ahead of envdet in the netlist) are the same
before and after; those of envdet and cmp are not, since envdet has new
devices:

| corner | before F1: mean / worst | after: mean / worst | nominal part, before / after | after, largest ripple / least h |
|---|---|---|---|---|
| ss_cold | 0.487 / 0.850 | 0.396 / 0.506 | 0.320 / 0.358 | 1.93 mV / 3.60 mV |
| ss_hot | 0.435 / 0.685 | 0.387 / 0.453 | 0.331 / 0.369 | 2.64 mV / 5.61 mV |
| ff_hot | 0.551 / 0.937 | 0.421 / 0.497 | 0.351 / 0.379 | 3.21 mV / 6.24 mV |

The ripple of the nominal part is a little larger now because the sink is
1.2 x larger (the 40 MHz ripple at DETA is I/C between the peaks). The
row's runs cost 220 CPU-seconds for the 90 samples (/usr/bin/time on
`signoff sim`: 145 s user and 7 s system for ss_hot and ff_hot, 65 s and
4 s for ss_cold).

The coupling's resistor and its switch were set on long trains (bench
backtrain, and the failure note docs/failures/envdet-ac-coupling-creep.md).
A keyed strong tone leaves a DC tail at the IF outputs after each burst
(the limiting stage's input coupling left charged: about 650 mV decaying
over some 100 ns, 31.9 mV us a burst at IF phase 0 at ss_hot); Cc is charged
by it as by an offset, and holds the gates apart at rest, which lifts DET's
rest by U ln cosh(d/2U). The specification's keying (300 ns on and off, six
IF periods) repeats the IF phase at every burst, so this adds up. DETA's
step also lifts the gates' common mode through Cgs a little more than its
fall takes back. A short coupling (0.2 Mohm) integrates the tail fast, a
long one (2 Mohm) keeps the common-mode charge; 0.6 Mohm with the READY
switch balances them, and the 1.2 x sink wins back the off edge's time.
The rest offset itself stays, and narrows the slicer's margin after such a
train (below).

Bench backtrain, vif = 0.84 V (about -10 dBm) and 20 mV (about -45 dBm),
IF phase 0 unless said, 40 bursts, schematic, 2026-12-23:

| corner | vif, phase | off edge, first / last / worst edge, before F1 | after F1 | THR - DET at rest, before the first / the last burst, before F1 | after F1 | false edges |
|---|---|---|---|---|---|---|
| tt | 0.84 V, 0 | 153.5 / 154.8 / 154.8 ns | 144.2 / 146.7 / 147.4 ns | 17.0 / 16.0 mV | 17.2 / 11.0 mV | 0 |
| ss_cold | 0.84 V, 0 | 187.8 / 190.0 / 190.0 | 176.6 / 185.7 / 186.5 | 14.2 / 13.4 | 14.5 / 7.4 | 0 |
| ss_hot | 0.84 V, 0 | 193.9 / 195.7 / 195.7 | 181.5 / 185.0 / 185.2 | 19.4 / 18.4 | 19.6 / 10.7 | 0 |
| ff_hot | 0.84 V, 0 | 123.8 / 124.8 / 124.8 | 116.4 / 117.3 / 117.4 | 19.7 / 18.4 | 19.9 / 14.9 | 0 |
| ss_cold | 20 mV, 0 | - | 151.9 / 151.2 / 152.4 | - | creep_mv 2.7 | 0 |
| ss_hot | 20 mV, 0 | - | 150.4 / 147.9 / 150.4 | - | creep_mv 1.9 | 0 |
| ss_cold | 0.84 V, pi/2 | - | 158.4 / 159.4 / 160.1 | - | creep_mv 2.2 | 0 |
| ss_hot | 0.84 V, pi/2 | - | 162.4 / 159.1 / 162.4 | - | creep_mv 0.9 | 0 |

(`signoff sim signoff/notes/wurx-notes.toml backtrain --corner C --at
vif=V [--at ph=1.5708]`; the rows with "-" were run after F1 only, and
their gap figures were not printed by that version of the bench.) The off
edges stay under 200 ns through the train, settled by about the twentieth
burst. What is not met: the train at one IF phase leaves DET's rest closer
to THR, by 5 to 9 mV at 0.84 V after F1 against about 1 mV before. FLAG
falls only where DET comes under THR - h, so what is left for the slicer's
offset after such a train is the last gap less h: 3.5 mV at ss_cold (7.4 -
3.9) and 4.7 mV at ss_hot (10.7 - 6.0), against its 3 sigma of 5.8 mV
(docs/cmp.md). A part with its comparator and replica offset beyond about
1.8 sigma against it would hold FLAG high after such a train until the
coupling lets go (2.2 us). The mismatch samples of this case were not run
(some 2 CPU-minutes a sample); signoff/pending envdet-train-gap. Two
variants were tried on the same bench and not kept: the replica's gates
fed from the followers' gates through a differential low pass (100 or
200 kohm a side, 0.25 pF across), so that THR takes up the same rest
offset: the gap after 40 bursts 12.7 and 10.0 mV at ss_cold, 16.1 and 11.9
mV at ss_hot, but the replica then detects what of the 20 MHz passes the
low pass, h in the burst falls and the ripple over h of the nominal part at
ff_hot rose to 0.545 (100 kohm) and 0.437 (200 kohm), against 0.379; the
100 kohm variant also adds some 0.2 mV rms of resistor noise at THR (hand).
The tail itself comes from the IF chain: a limiting stage that leaves no
DC tail after a burst would remove the creep (and shorten every off edge).

## Equations with numbers against simulation

Bench `back`, IF phase 0 at the key edges, figures of the first burst's
second half (FLAG high); vif = 2 mV gives a step of 29 to 37 mV, about the
step at the model's sensitivity (rx_offset below), 22 mV about -45 dBm and
0.84 V about -10 dBm (docs/ifamp.md). Voff at rest: bench back_ac's
operating point (as the model bench's); h at rest: the slicer bench's mean
of 30 samples. `signoff sim signoff/notes/wurx-notes.toml back --corner
tt,ss_cold,ss_hot,ff_hot --at vif=0.002,0.02,0.022,0.84`, schematic,
2026-12-23.

| quantity | equation | hand, tt | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| envelope pole at DETA | 2 (gm+gmb)/(CD + 0.8 pF) = 2 (I/U)/C | 19 MHz (tau 8.4 ns) | - | - | - | - |
| notch null (before F1, model bench AC) | 1/(2 pi R C) | 36.6 MHz | about 40 MHz | - | about 32 MHz | about 50 MHz |
| Voff = THR - DET at rest (back_ac) | U ln 1.6 | 17.4 mV | 17.19 mV | 14.45 | 19.63 | 19.94 |
| h at rest (slicer, mean of 30) | U ln 1.19 | 6.4 mV | 5.31 mV | 3.91 | 5.95 | 6.67 |
| step, vif 2 mV | eta U ln I0(a/U) | - | 33.2 mV | 34.7 | 36.9 | 28.8 |
| ripple at DETA, 40 MHz, peak to peak, vif 2 mV (ripple1_mv) | I/CD over the part of the 25 ns between peaks where the followers are off | - | 22.3 mV | 17.1 | 20.5 | 25.8 |
| ripple at DET, the comparator's input, vif 2 mV (ripple_mv) | DETA's through the notch | - | 0.35 mV | 1.41 | 2.19 | 2.51 |
| h in the burst, vif 2 mV (h_mv) | h plus the IF common-mode move | - | 5.22 mV | 3.90 | 5.92 | 6.56 |
| ripple at DET / h, vif 2 mV | under 1 | - | 0.07 | 0.36 | 0.37 | 0.38 |
| ripple at DETA / at DET, vif 2 mV | the notch's attenuation | - | 63 | 12 | 9.4 | 10 |
| step, vif 22 mV | - | - | 190.2 mV | 149.9 | 225.6 | 226.5 |
| ripple at DETA / at DET / h, vif 22 mV | - | - | 29.8 / 2.4 / 7.3 mV | 19.6 / 2.1 / 6.3 | 31.4 / 3.7 / 8.5 | 45.6 / 6.7 / 8.3 |

Before F1, the same runs: step at 2 mV 35.4, 36.9, 39.2, 30.8 mV (the
coupling's 3 % loss of swing costs 5 to 7 % of the step near the
sensitivity, about 0.2 to 0.3 dB of level, hand); ripple at DET over h 0.05,
0.32, 0.33, 0.35. The notch's null moves with the kit's RC corners (res and
cap high at ss_hot, low at ff_hot); the attenuation of the ripple is least
at ss_hot and ff_hot, 9 to 10x. At -45 dBm (22 mV) the ripple at DET is
under h at every corner too, though there DET sits far above THR (the lowest
trough 139 to 211 mV over it). The notch nulls the sawtooth's fundamental;
what is left is mostly its harmonics and the null's distance from 40 MHz.

The step is 20 to 25 % under the weak-inversion law because the followers
leave weak inversion at the current peaks and DETA rides on the ripple.

Mismatch (slicer, 30 samples at each corner; docs/cmp.md): Voff sigma 0.82
to 0.87 mV (0.97 to 1.02 before F1 on the same bench: the IF offset's
d^2/2U is gone), h sigma 0.16 to 0.17 mV. Pelgrom with the kit's 3.356 mV
um: followers 0.53 mV, replica 0.59 mV, sink ratio (1.33 % x U) 0.57 mV:
0.98 mV. The window is in docs/cmp.md.

## The receiver at the model's sensitivity plus 1 dB (review E4)

Bench `rx_offset` (the receiver, lna and mixer extracted, with a DC source
vos between THR and the comparator), `signoff sim signoff/wurx.toml
rx_offset --corner C --at vos=-0.0055,0.0055 --at pin_dbm=LEVEL --samples
0`, 2026-12-23; LEVEL = the model's sensitivity at that corner (bench model
with the notch: -69.0, -68.3, -67.6, -67.3 dBm) plus 1 dB; the rows
wake_sens_C and quiet_sens_C. ripple_mv and hyst_mv are at the comparator's
inputs (DET after the notch; THR before vos), in the first burst's second
half. These runs are of the design before F1 (DC-coupled followers, 20 uA)
and were not rerun with the AC coupling: rx and rx_offset are rerun on the
converged benches outside this note.

| corner | level (model + 1 dB) | vos | worst edge | false edges | step | ripple at DET | h at THR (hyst_mv) | ripple / h | lowest trough over THR |
|---|---|---|---|---|---|---|---|---|---|
| tt | -68.0 dBm | -5.5 mV | 79.8 ns | 0 | 40.6 mV | 0.48 mV | 5.19 mV | 0.09 | 28.5 mV |
| tt | -68.0 dBm | +5.5 mV | 54.3 ns | 0 | 40.6 mV | 0.48 mV | 5.19 mV | 0.09 | 28.5 mV |
| ss_cold | -67.3 dBm | -5.5 mV | 94.3 ns | 0 | 29.3 mV | 1.12 mV | 3.77 mV | 0.30 | 18.2 mV |
| ss_cold | -67.3 dBm | +5.5 mV | 72.5 ns | 0 | 29.3 mV | 1.13 mV | 3.77 mV | 0.30 | 18.2 mV |
| ss_hot | -66.6 dBm | -5.5 mV | 86.3 ns | 0 | 38.1 mV | 2.03 mV | 5.88 mV | 0.35 | 23.5 mV |
| ss_hot | -66.6 dBm | +5.5 mV | 68.6 ns | 0 | 38.1 mV | 2.02 mV | 5.87 mV | 0.34 | 23.5 mV |
| ff_hot | -66.3 dBm | -5.5 mV | 64.8 ns | 0 | 46.4 mV | 3.37 mV | 6.61 mV | 0.51 | 32.0 mV |
| ff_hot | -66.3 dBm | +5.5 mV | 50.2 ns | 0 | 46.4 mV | 3.36 mV | 6.61 mV | 0.51 | 32.0 mV |

## Off-edge delay (review R4, D1)

When the IF stops the followers cut off and DETA falls at I/C from the
last peak (after the IF chain's own post-burst tail, about 100 ns at 0.84
V); DET follows through the notch, about one 15 ns pole behind, and must
fall to the trip height Voff - h (plus the comparator's own offset,
docs/cmp.md). Worst flag edge of three bursts (back, IF phase 0 only),
schematic, 2026-12-23; in brackets the design before F1 on the same bench
and day:

| corner | vif 2 mV | 20 mV | 22 mV | 0.84 V | on edge, worst (2 mV) |
|---|---|---|---|---|---|
| tt | 55.8 ns (59.5) | 121.1 (128.8) | 122.9 (130.8) | 144.6 (154.5) | 50.6 ns (49.6) |
| ss_cold | 78.0 (82.9) | 151.9 (161.2) | 153.6 (163.2) | 178.4 (189.5) | 53.7 (53.0) |
| ss_hot | 69.8 (74.5) | 150.4 (160.5) | 152.2 (162.6) | 181.5 (195.3) | 60.0 (58.9) |
| ff_hot | 51.1 (49.9), on edge | 97.8 (101.5) | 97.2 (103.3) | 116.8 (124.6) | 51.1 (49.9) |

The off edges are 4 to 14 ns shorter (the 1.2 x sink); the on edges near
the sensitivity about 1 ns longer (the step is 5 to 7 % smaller). Through
forty bursts (backtrain, above) the worst off edge at 0.84 V is 186.5 ns
(ss_cold) against 190.0 ns before F1.

No extra FLAG edge in any of these runs (false_edges = 0). The back
bench's 0.84 V gave a longer off edge than rx at -10 dBm before the notch
too (157.7 against 133.9 ns at ss_hot); rx is the row. The receiver at -10
dBm before F1 (rx, `--at pin_dbm=-10 --samples 0`, row wake_strong), lna
and mixer extracted:
170.6 ns at ss_hot (133.9 ns before the notch, README.md), 132.3 ns at
ff_hot, no false edge, step 240.9 and 245.6 mV, ripple at DET 3.66 and
3.60 mV. rx at tt and ss_cold at -10 dBm and rx at -45 dBm (row wake) were
not run with the notch; the CI run holds them. The back figures at
22 mV (about -45 dBm), now 97 to 154 ns, leave 46 ns to the 200 ns line.

The crossing x_ff_hot_lv (ff, 1.62 V, 85 C, res and cap low), where the
two-stage chain chattered (docs/failures/envdet-onedge-chatter.md), with
the notch, before F1 (not rerun with the AC coupling) (`signoff sim signoff/crossings/wurx-crossings.toml back --corner
x_ff_hot_lv --at vif=...`, 2026-12-23, IF phase 0):

| vif | step | ripple at DETA / at DET | h in the burst | lowest trough over THR | false edges | worst edge |
|---|---|---|---|---|---|---|
| 1.5 and 2 mV | FLAG never rose (under the threshold there) | | | | - | - |
| 3 mV | 36.0 mV | 26.6 / 2.63 mV | 6.56 mV | 21.9 mV | 0 | 46.8 ns |
| 4 mV | 56.2 mV | 36.2 / 3.69 mV | 6.58 mV | 41.6 mV | 0 | 54.5 ns |
| 15 mV | 203.5 mV | 52.8 / 5.98 mV | 7.33 mV | 188.8 mV | 0 | 90.6 ns |
| 0.84 V | 238.8 mV | 22.0 / 3.48 mV | 11.38 mV | 226.7 mV | 0 | 122.2 ns |

The 15 mV burst that chattered on the two-stage chain makes a 204 mV step
on the three-stage one, far from the threshold; the weak bursts near it
(3 mV) show the ripple at 0.40 h and no extra edge. A level between 2 and
3 mV, where DET's mean would sit right at the rising threshold, was not
run.

## Settling after enable (review R5)

DETA and THR fall together from VDD at the same I/C; DET follows DETA
through 2R. The followers' gates follow CMX through the READY switches
until READY (2 to 3 us), so the coupling has settled when READY opens them;
the switches' charge at READY moves the gates by well under 1 mV (hand).
Bench back, settle_det_pct (DET at 3.1 us against its mean over 3.6 to 4.1
us, before the first burst): 0.0014 % (tt), 0.024 % (ss_cold), 0.026 %
(ss_hot), 0.0041 % (ff_hot), against 2 %; before F1 0.0036, 0.024, 0.028,
0.00004 %.

Supply (bench supply, `signoff sim signoff/wurx.toml supply` at the four
corners and `signoff/crossings/wurx-crossings.toml supply` at the four
crossings, 2026-12-23): flag_edges = 0 at all eight, the READY figures
unchanged. On the dip's falling edge the gates follow INP/INN through Cc
(their 35 fF or so to VSS hold back about 1 % of the step, hand) while THR
follows CMX: in a copy of the bench with DET - THR written out (outside the
repository), DET - THR rose over its rest by at most 7.5 mV (ff_hot, after
VDD reached 1.0 V and before READY fell) against 0 before F1; it stays 12
mV under THR there.

Power-down (bench pdown, the four corners at 85 C): 0.0055 to 0.20 uA for
the whole die, the same as before F1 (the largest at ff_hot, 0.2026 uA).

## Current

36.4 uA from VDD at tt (bench budget, `signoff sim
signoff/notes/wurx-notes.toml budget --corner tt`, 2026-12-23: envdet_ua;
30.3 uA before F1): 24 uA detector, 12 uA replica, 2.28 uA hysteresis leg
while FLAG is high, plus the 10 uA from iref. The whole die 5.163 mW at tt
(5.152 mW before). The notch and the coupling draw nothing.

## What the model takes from this block

The model (wurx/model.py, docs/model.md) takes the detector's law (U, eta)
from DET's mean against the last stage's output amplitude, which now also
holds the coupling's 3 % loss (it comes out in eta), and DET's noise
bandwidth B_v from an AC run of the same back end: a current into DETA,
the response at DET (wurx/modelbench.py; DETA is still the followers'
node). The figures of the model bench (B_v 7.0 to 11.1 MHz before F1) were
not rerun: with 1.2 x the current the envelope pole is 1.2 x faster and B_v
somewhat wider. The model's rates still count Gaussian noise only; the
residual ripple at DET (0.35 to 2.5 mV at vif 2 mV on the nominal part,
up to 3.2 mV over 30 samples at ff_hot) is not in them. It is now the
40 MHz residue alone (the fundamental left by the followers' own mismatch is
small): a 40 MHz wave whose peak to peak is 1/9 (ss_hot) to 1/63 (tt) of
DETA's, DETA's being 49 to 90 % of the step near the sensitivity (back,
vif 2 mV).

## Not met or not run

- The hysteresis against the ripple (review R3, E4, F1): met at the
  comparator's input at every locked corner near the sensitivity, and over
  30 mismatch samples at ss_cold, ss_hot and ff_hot (row ripple_mismatch,
  worst 0.506 h).
- The slicer's offset sigma (docs/cmp.md): 1.80 to 1.93 mV over the four
  corners (30 samples each), 3 sigma at most 5.8 mV, under the +-6.4 mV the
  rx_offset rows apply.
- After a long keyed train at -10 dBm at one IF phase, THR - DET at rest
  is 5 to 9 mV smaller than before it (section above): 3.5 mV left for the
  slicer's offset at ss_cold against its 3 sigma of 5.8 mV; not met, and
  the train was not run over mismatch samples (signoff/pending
  envdet-train-gap).
- Shallow supply dips that leave READY high: bench supply with `--at
  vdip=1.4` (tt, ss_cold) and `vdip=1.55` (tt) gives flag_edges = 2, on
  the dip's rising edge (VDD back from 1.55 to 1.8 V in 0.1 us: DET - THR
  rose by about 25 mV over its rest at tt, in a copy of the bench that
  writes it out), the same on the design before F1, against
  docs/iref.md, which says no FLAG edge at those dips (signoff/pending
  supply-shallow-dip-flag). A capacitor from CMX to VDD (0.5 to 3 pF)
  moved it but did not clear it at every corner; not kept.
- Not run: rx and rx_offset with the AC coupling (rerun outside this note),
  back over the IF phase at the key edges (ph = 0 only; backtrain also at
  pi/2), the crossings other than those of bench supply, noise in transient
  (review E5), the model bench.
