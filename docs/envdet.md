# envdet: source-follower squaring detector, a 40 MHz notch, and a replica threshold

Cell `cells/envdet.spice`, `.subckt envdet INP INN FLAG DET THR VDD VSS IBP ENB`,
inside `wurx_if` (cells/wurx.spice) after the last (limiting) ifamp. Every figure is
a schematic simulation (ngspice, kit models, junction areas, estimated wire
loads) of a committed bench run through signoff, biased by the real `iref`
(review D6), on the three-stage IF chain, 2026-12-23, with the notch of
review E4 unless a line says otherwise:

- `back` (benches/back.sp, `signoff sim signoff/notes/wurx-notes.toml back
  --corner C --at vif=V`): iref, iffilt fed from 300 ohm per side, wurx_if
  (the three ifamp stages and envdet), cmp, FLAG 50 fF; a keyed 20 MHz IF,
  three bursts of 300 ns at the rx bench's times; parameters vif (peak
  differential IF at the iffilt input) and ph (IF phase at the key edges).
  It prints ripple_mv at DET (the comparator's input) and ripple1_mv at
  DETA (the followers' node), h_mv at THR in the burst;
- `slicer` (benches/slicer.sp): the same back end at rest, the comparator's
  THR input ramped (docs/cmp.md);
- `rx`, `rx_offset` (benches/rx.sp, rx_offset.sp): the whole receiver, lna
  and mixer extracted; they print ripple_mv and hyst_mv at the comparator's
  inputs.

Hand figures are marked "hand"; U below is a hand figure from the followers'
weak-inversion slope, n UT with n about 1.4 (37 mV at tt, 32 mV at -40 C,
43 mV at 85 C), not a simulated one.

## Circuit

- Detector: followers MF1/MF2 (40/0.5 um, 4 fingers) on the last ifamp's
  outputs, 10 uA each at rest, into DETA with CD = 4.61 pF (MIM) and the
  20 uA sink MSD (2 x MD). With the notch's 0.8 pF (2C + C + C, which DETA
  sees at the envelope's frequencies) DETA carries the old 5.44 pF: the
  envelope pole (15 MHz at tt) and the off edge's ramp I/C are as before.
- Notch (review E4): a twin-T between DETA and DET, the comparator's input:
  R = 21.8 kohm twice in series (res_high_po, 0.35 x 18.5 um) with 2C =
  0.4 pF from their midpoint to VSS, C = 0.2 pF twice in series (MIM 10 x
  10 um) with R/2 = 10.9 kohm from their midpoint to VSS. The null is at
  f0 = 1/(2 pi R C) = 36.6 MHz at tt (hand); DC passes at unit gain through
  2R (no DC current: the comparator's gate is the load).
- Replica: RCM = 100 kohm from each of INP, INN to CMX (the IF common mode);
  followers MR1/MR2 (32/0.5 um) at 5 uA each into THR with CR = 2.72 pF and
  the 10 uA sink MSR (= MD). CR/10 uA = (CD + 0.8 pF)/20 uA (same C/I,
  review R5). The replica's lower current density puts THR above DET by
  Voff = U ln 1.6. THR has no notch and no resistor (below).
- Hysteresis: MHS (switch on FLAG) and MH (1.5/2 um, 1.9 uA) add to THR's
  sink while FLAG is high: THR falls by h = U ln 1.19.
- Bias: MD (8/2 um) takes the 10 uA at IBP.
- Power-down: IBP tied to VSS; DETA (and DET through 2R) and THR tied to
  VDD (the followers' gates sit at VDD then, since the ifamp carries no
  current), so nothing conducts.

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
  THR carries no ripple and keeps the replica followers' 3.7 kohm with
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

## Equations with numbers against simulation

Bench `back`, IF phase 0 at the key edges, figures of the first burst's
second half (FLAG high); vif = 2 mV gives a step of 30 to 39 mV, about the
step at the model's sensitivity (rx_offset below), 22 mV about -45 dBm and
0.84 V about -10 dBm (docs/ifamp.md). Voff and h at rest: the model bench's
operating point and the slicer bench's mean of 30 samples.

| quantity | equation | hand, tt | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| envelope pole at DETA | 2 (gm+gmb)/(CD + 0.8 pF) = 2 (I/U)/C | 16 MHz (tau 10 ns) | - | - | - | - |
| notch null | 1/(2 pi R C) | 36.6 MHz | about 40 MHz | - | about 32 MHz | about 50 MHz |
| DET noise bandwidth (model bench, AC) | int \|Z/Z(0)\|^2 df | - | 8.86 MHz | 7.14 | 7.02 | 11.05 |
| Voff = THR - DET at rest | U ln 1.6 | 17.4 mV | 16.96 mV | 14.24 | 19.44 | 19.67 |
| h at rest (slicer, mean of 30) | U ln 1.19 | 6.4 mV | 5.21 mV | 3.73 | 5.85 | 6.65 |
| step, vif 2 mV | eta U ln I0(a/U) | - | 34.8 mV | 36.6 | 39.0 | 30.4 |
| ripple at DETA, 40 MHz, peak to peak, vif 2 mV (ripple1_mv) | I/CD over the part of the 25 ns between peaks where the followers are off | - | 20.1 mV | 15.2 | 18.3 | 23.9 |
| ripple at DET, the comparator's input, vif 2 mV (ripple_mv) | DETA's through the notch | - | 0.35 mV | 1.26 | 1.99 | 2.38 |
| h in the burst, vif 2 mV (h_mv) | h plus the IF common-mode move | - | 5.18 mV | 3.78 | 5.87 | 6.59 |
| ripple at DET / h, vif 2 mV | under 1 | - | 0.07 | 0.33 | 0.34 | 0.36 |
| ripple at DETA / at DET, vif 2 mV | the notch's attenuation | - | 58 | 12 | 9.2 | 10 |
| step, vif 22 mV | - | - | 196.7 mV | 154.9 | 233.3 | 234.3 |
| ripple at DETA / at DET / h, vif 22 mV | - | - | 24.4 / 1.9 / 7.5 mV | 15.7 / 1.8 / 6.4 | 25.5 / 3.1 / 8.6 | 38.0 / 5.3 / 8.6 |

The notch's null moves with the kit's RC corners (res and cap high at
ss_hot, low at ff_hot); the attenuation of the ripple is least at ss_hot and
ff_hot, 9 to 10x, and h stays 2.8x the ripple there. At -45 dBm (22 mV)
the ripple at DET is under h at every corner too, though there DET sits far
above THR (the lowest trough 145 to 220 mV over it) and no ripple could
reach the threshold. The notch nulls the sawtooth's fundamental; what is
left is mostly its harmonics and the null's distance from 40 MHz.

The step is 20 to 25 % under the weak-inversion law because the followers
leave weak inversion at the current peaks and DETA rides on the ripple.

Mismatch (slicer, 30 samples at each corner, the same draws, with the
notch; docs/cmp.md): Voff sigma 0.68 to 0.72 mV, h sigma 0.17 to 0.18 mV.
Pelgrom with the kit's 3.356 mV um: followers 0.53 mV, replica 0.59 mV,
sink ratio (1.33 % x U) 0.57 mV: 0.98 mV. The window is in docs/cmp.md.

## The receiver at the model's sensitivity plus 1 dB (review E4)

Bench `rx_offset` (the receiver, lna and mixer extracted, with a DC source
vos between THR and the comparator), `signoff sim signoff/wurx.toml
rx_offset --corner C --at vos=-0.0055,0.0055 --at pin_dbm=LEVEL --samples
0`, 2026-12-23; LEVEL = the model's sensitivity at that corner (bench model
with the notch: -69.0, -68.3, -67.6, -67.3 dBm) plus 1 dB; the rows
wake_sens_C and quiet_sens_C. ripple_mv and hyst_mv are at the comparator's
inputs (DET after the notch; THR before vos), in the first burst's second
half:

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
last peak; DET follows through the notch, about one 15 ns pole behind, and
must fall to the trip height Voff - h (plus the comparator's own offset,
docs/cmp.md). Worst flag edge of three bursts (back, IF phase 0 only),
schematic, with the notch; in brackets the design before the notch at
0.84 V (the same bench, 2026-12-23, three-stage chain):

| corner | vif 2 mV | 22 mV | 0.84 V | on edge, worst |
|---|---|---|---|---|
| tt | 59.4 ns | 130.6 | 154.4 (125.9) | 50.0 ns (2 mV) |
| ss_cold | 82.8 | 163.0 | 189.3 (156.4) | 53.1 |
| ss_hot | 74.4 | 162.4 | 195.0 (157.7) | 59.1 |
| ff_hot | 50.3 (on edge) | 103.3 | 124.4 (100.1) | 50.3 |

No extra FLAG edge in any of these runs (false_edges = 0). The back
bench's 0.84 V gave a longer off edge than rx at -10 dBm before the notch
too (157.7 against 133.9 ns at ss_hot); rx is the row. The receiver at -10 dBm (rx, `--at
pin_dbm=-10 --samples 0`, row wake_strong), lna and mixer extracted:
170.6 ns at ss_hot (133.9 ns before the notch, README.md), 132.3 ns at
ff_hot, no false edge, step 240.9 and 245.6 mV, ripple at DET 3.66 and
3.60 mV. rx at tt and ss_cold at -10 dBm and rx at -45 dBm (row wake) were
not run with the notch; the lead's CI run holds them. The back figures at
22 mV (about -45 dBm), 103 to 163 ns, leave 37 ns to the 200 ns line.

The crossing x_ff_hot_lv (ff, 1.62 V, 85 C, res and cap low), where the
two-stage chain chattered (docs/failures/envdet-onedge-chatter.md), with
the notch (`signoff sim signoff/crossings/wurx-crossings.toml back --corner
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
through 2R. Not rerun with the notch: rx's settle_det_pct is at DET, and the
rows settle_det run at every corner in CI (before the notch: 0.028 % at
ss_cold at worst, README.md). The notch adds about 15 ns of lag (hand) to
a fall that takes some 300 ns.

## Current

30 uA from VDD at tt (20 uA detector, 10 uA replica, 1.9 uA hysteresis leg
while FLAG is high) plus the 10 uA from iref (hand, from the sizes): 40 uA
against the plan's 100 uA. The notch draws nothing.

## What the model takes from this block

The model (wurx/model.py, docs/model.md) takes the detector's law (U, eta)
from DET's mean, which the notch passes at unit gain, and DET's noise
bandwidth B_v from an AC run of the same back end: a current into DETA,
the response at DET (wurx/modelbench.py). B_v = 8.86 MHz (tt), 7.14
(ss_cold), 7.02 (ss_hot), 11.05 (ff_hot), against 19 to 26 MHz for the
followers' pole alone. The model's rates still count Gaussian noise only;
the residual ripple at DET (the figures above: 0.3 to 2.4 mV at vif 2 mV)
is not in them. For the model's ripple count: the ripple at DET is a 40 MHz
wave whose peak to peak is 1/9 (ss_hot) to 1/58 (tt) of DETA's, DETA's
being 42 to 79 % of the step near the sensitivity (back, vif 2 mV).

## Not met or not run

- The hysteresis against the ripple (review R3, E4): met at the
  comparator's input at every locked corner near the sensitivity (the
  tables above); `slicer-hysteresis` leaves signoff/pending.
- The slicer's offset sigma on the three-stage chain is about 2.0 mV
  (docs/cmp.md), above the 1.83 mV (5.5 mV / 3) that the rx_offset rows and
  the model assume (signoff/pending `slicer-offset-sigma`).
- Not run: back over the IF phase at the key edges with the notch (ph = 0
  only), the crossings other than x_ff_hot_lv, noise in transient (review E5),
  rx at -45 dBm at every corner (the rows wake and quiet run in CI).
