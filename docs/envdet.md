# envdet: source-follower squaring detector with a replica threshold

**Note (review D8).** The figures of this note were run on the two-stage IF chain, before the middle ifamp stage (docs/failures/sensitivity-stretch.md); they have not been rerun on the three-stage chain. The receiver's rows of the three-stage chain are in README.md (clean-clone CI run) and docs/model.md.


Cell `cells/envdet.spice`, `.subckt envdet INP INN FLAG DET THR VDD VSS IBP ENB`,
inside `wurx_if` (cells/wurx.spice) after the last (limiting) ifamp. Every figure is
a schematic simulation (ngspice, kit models, junction areas, estimated wire
loads) of a committed bench run through signoff, biased by the real `iref`
(review D6):

- `back` (benches/back.sp): iref, iffilt fed from 300 ohm per side, wurx_if
  (both ifamp stages and envdet), cmp, FLAG 50 fF; a keyed 20 MHz IF, three
  bursts of 300 ns at the rx bench's times; parameters vif (peak
  differential IF at the iffilt input) and ph (IF phase at the key edges);
- `slicer` (benches/slicer.sp): the same back end at rest, the comparator's
  THR input ramped (docs/cmp.md);
- `rx` (benches/rx.sp): the whole receiver.

Hand figures are marked "hand"; U below is a hand figure from the followers'
weak-inversion slope, n UT with n about 1.4 (37 mV at tt, 32 mV at -40 C,
43 mV at 85 C), not a simulated one.

## Circuit

- Detector: followers MF1/MF2 (40/0.5 um, 4 fingers) on the second ifamp's
  outputs, 10 uA each at rest, into DET with CD = 5.44 pF (MIM) and the
  20 uA sink MSD (2 x MD).
- Replica: RCM = 100 kohm from each of INP, INN to CMX (the IF common mode);
  followers MR1/MR2 (32/0.5 um) at 5 uA each into THR with CR = 2.72 pF and
  the 10 uA sink MSR (= MD). CR/10 uA = CD/20 uA (same C/I, review R5).
  The replica's lower current density puts THR above DET by
  Voff = U ln 1.6.
- Hysteresis: MHS (switch on FLAG) and MH (1.5/2 um, 1.9 uA) add to THR's
  sink while FLAG is high: THR falls by h = U ln 1.19.
- Bias: MD (8/2 um) takes the 10 uA at IBP.
- Power-down: IBP tied to VSS; DET and THR tied to VDD (the followers' gates
  sit at VDD then, since the ifamp carries no current), so nothing conducts.

## Equations with numbers against simulation

| quantity | equation | hand, tt | back or slicer, tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| envelope pole | 2 (gm+gmb)/(CD + gates) = 2 (I/U)/CD | 16 MHz (tau 10 ns) | - | - | - | - |
| Voff = THR - DET at rest | U ln 1.6 | 17.4 mV | 16.96 mV | 14.24 | 19.44 | 19.67 |
| h, THR drop with FLAG high, at rest (slicer) | U ln 1.19 | 6.4 mV | 5.19 mV | 3.77 | 5.87 | 6.62 |
| h as seen in the burst, vif 22 mV (back) | the same plus the IF common-mode move | - | 5.29 mV | 3.96 | 5.99 | 6.66 |
| step, vif 22 mV (back) | U ln I0(a/U), a = swing per side | 114 mV (a = 176 mV) | 89.5 mV | 86.5 | 96.8 | 85.5 |
| step, vif 15 mV (back) | same | 72 mV (a = 127 mV) | 54.4 mV | 55.4 | 57.9 | 49.7 |
| ripple at DET, 40 MHz, peak to peak, vif 22 mV (back) | I/CD over the 25 ns between peaks, bounded by the step | - | 30.5 mV | 20.3 | 27.4 | 42.2 |
| DET at rest | IF common mode - Vgs | - | 0.789 V | 0.636 | 0.602 | 0.933 |

The step is 20 to 25% under the weak-inversion law because the followers
leave weak inversion at the current peaks and DET rides on the ripple. The
ripple is the followers cutting off between the 40 MHz peaks: DET falls at
I/C = 3.7 mV/ns for part of the 25 ns.

Mismatch (slicer, 30 samples, ss_hot and tt, the same draws): Voff sigma
1.06 mV (ss_hot), 1.07 mV (tt); h sigma 0.16 mV. Pelgrom with the kit's
3.356 mV um: followers 0.53 mV, replica 0.59 mV, sink ratio (1.33% x U)
0.57 mV: 0.98 mV. The window is in docs/cmp.md.

## Off-edge delay (review R4, D1)

When the IF stops the followers cut off and DET falls from the last peak
(Δ above rest) to the trip height δ (Voff - h plus the comparator's own
offset, docs/cmp.md) in t = tau ln[(e^(Δ/U) - 1)/(e^(δ/U) - 1)], about a
ramp at I/C for large Δ. Worst flag edge of three bursts (back, over the IF
phase at the key edges 0, pi/4, pi/2, 3 pi/4), schematic:

| corner | vif 15 mV | 22 mV | 35 mV | 0.84 V | on edge, worst |
|---|---|---|---|---|---|
| tt | 48.8 ns | 61.0 | 75.4 | 116.3 | 24.7 ns |
| ss_cold | 69.4 | 85.1 | 101.8 | 143.4 | 27.6 |
| ss_hot | 58.4 | 73.2 | 92.0 | 143.8 | 29.4 |
| ff_hot | 34.3 | 43.6 | 55.1 | 93.2 | 22.9 |

No extra FLAG edge in any of these 64 runs (false_edges = 0). At 0.84 V (the
mixer's output at -10 dBm) the off edge is longer than the formula gives,
since the second stage's coupling residue still raises DET for about 50 ns
(docs/ifamp.md). The whole receiver (rx, schematic), worst edge at -45 dBm:
75.5 ns (tt), 93.3 (ss_cold), 84.5 (ss_hot), 49.9 (ff_hot); at -10 dBm:
122.5, 128.3, 135.5, 94.7 ns; no false edge in any.

## Settling after enable (review R5)

DET and THR fall together from VDD at the same I/C. DET 3 us after enable
against the mean of 3.6 to 4.1 us (back, settle_det_pct): 0.0008% (tt),
0.0072% (ss_cold), 0.0066% (ss_hot), 0.0003% (ff_hot).

## Current

30 uA from VDD at tt (20 uA detector, 10 uA replica, 1.9 uA hysteresis leg
while FLAG is high) plus the 10 uA from iref (hand, from the sizes): 40 uA
against the plan's 100 uA.

## Not met or not run

- h larger than the 40 MHz ripple (review R3; pending `slicer-hysteresis`):
  not met, h is 3.8 to 6.6 mV against 20 to 42 mV of ripple at 22 mV IF.
  The reason it stands: the ripple rides on the envelope only while DET is
  far above THR (its lowest trough stays 30 to 70 mV above THR in the burst
  at the -45 dBm levels, docs/cmp.md), and when the IF stops the followers
  cut off and DET falls monotonically through THR, so the ripple never meets
  the threshold at the rows' levels; no run of rx or rx_offset, and no run
  of back at the four corners (15 to 35 mV, four IF phases), showed an extra
  FLAG edge. It does show at the crossing x_ff_hot_lv with a 15 mV IF,
  about 3 dB under the -45 dBm level: one extra rise and fall at each on
  edge (docs/failures/envdet-onedge-chatter.md), not fixed. With h above the ripple, Voff would have to exceed
  3 sigma + h, about 45 mV, and THR + 3 sigma + ripple would then pass the
  smallest step (55 mV at 15 mV IF): the window would close and the
  sensitivity (review D8) would fall by about 3 dB. A tone that holds DET's
  mean near THR (near the sensitivity threshold) can chatter at 40 MHz; that
  belongs to the sensitivity work (D8), where a second envelope pole or a
  stored threshold is to be weighed.
- Noise; rx with the extracted LNA and mixer (the rx figures here are on
  the schematics).
