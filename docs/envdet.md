# envdet: source-follower squaring detector with a replica threshold

Cell `cells/envdet.spice`, `.subckt envdet INP INN FLAG DET THR VDD VSS IBP ENB`.
Every figure is a schematic simulation (ngspice, kit models, junction areas,
estimated wire loads), run 2026-12-22, in the scratch dev decks of the back
end (`back`, keyed IF; `back_ac`; two small scratch decks for the envelope
pole and the follower slope), with ideal 10 uA sources in place of `iref`
and a stand-in IF source (4 kohm and 0.1 pF per side, like `iffilt`). Run
folders: build/signoff/dev-back.sim.back+back_ac (four corners, 22 mV peak
differential at the first ifamp), dev-back.back.ss_hot_15m (ss_hot, 15 mV),
dev-back.back.ff_hot_35m (ff_hot, 35 mV), dev-back.mc.tt and dev-back.mc10.tt
(5 and 10 mismatch samples at tt), dev-back.mc.ss_hot_15m (5 samples, ss_hot,
15 mV).

## Circuit

- Detector: followers MF1/MF2 (40/0.5 um, 4 fingers) on the second ifamp's
  outputs, 10 uA each at baseline, into DET with CD = 5.44 pF (MIM) and the
  20 uA sink MSD (2 x MD).
- Replica: RCM = 100 kohm from each of INP, INN to CMX (the IF common mode);
  followers MR1/MR2 (32/0.5 um) at 5 uA each into THR with CR = 2.72 pF and
  the 10 uA sink MSR (= MD). CR/10 uA = CD/20 uA (same C/I, review R5).
- Hysteresis: MHS (switch on FLAG) and MH (1.5/2 um, 1.9 uA) add to THR's
  sink while FLAG is high.
- Bias: MD (8/2 um) takes the 10 uA at IBP (0.69 V at tt, 0.74 V ss_cold).
- Power-down: IBP tied to VSS; DET and THR tied to VDD (the followers' gates
  sit at VDD then, since the ifamp carries no current), so nothing conducts.

## Equations with numbers against simulation

U is the followers' source-referred slope I/(gm+gmb), from the operating
point: 37.4 mV (tt), 32.3 (ss_cold), 42.5 (ss_hot), 42.4 (ff_hot) mV.

| quantity | equation | tt hand | tt simulated | other corners simulated |
|---|---|---|---|---|
| envelope pole | 2 (gm+gmb)/(CD + gates) | 16 MHz | 15.4 MHz | 15.7 (ss_cold), 12.1 (ss_hot), 15.4 (ff_hot) MHz |
| replica pole (THR) | same C/I | = DET | 16.0 MHz | 15.9, 12.7, 16.3 MHz |
| Voff = THR - baseline | U ln 1.6 | 17.6 mV | 17.0 mV | 14.6, 19.4, 19.3 mV |
| h (THR drop, FLAG high) | U ln 1.19 | 6.5 mV | 5.4 mV in the burst | 4.2, 6.0, 6.6 mV |
| step, 22 mV IF | U ln I0(a/U), a = swing per side | 124 mV (a = 188 mV) | 98 mV | 149, 101, 63 mV |
| step, ss_hot 15 mV | same, a = 146 mV | 82 mV | - | 61 mV |
| baseline (DET) | IF CM - Vgs | - | 0.789 V | 0.545, 0.608, 1.025 V |

The step sits 20 to 25% under the weak-inversion law because the followers
leave weak inversion at the current peaks. The ripple at DET (40 MHz, peak to
peak in the burst) is 34 mV (tt), 38 (ss_cold), 31 (ss_hot; 24 at 15 mV), 29
(ff_hot; 35 at 35 mV) mV: with the followers cut off between the peaks, DET
falls at I/C = 3.7 mV/ns for most of the 25 ns between them.

Mismatch (detector to replica, IF offset included): Voff over 10 samples at
tt 16.84 mV mean, sigma 0.83 mV; over 5 samples at ss_hot 19.19 mV, sigma
0.73 mV. Pelgrom with the kit's 3.356 mV·um: followers 0.53 mV, replica
0.59 mV, sink ratio (1.33% x U) 0.57 mV: 0.98 mV. The window is in docs/cmp.md.

## Off-edge delay (review R4)

When the IF stops the followers cut off and DET falls from the last peak
(Δ above the baseline) to the trip height δ = Voff - h (THR is low by h while
FLAG is high) in t = tau ln[(e^(Δ/U) - 1)/(e^(δ/U) - 1)], tau = 1/(2 pi f_pole).
In simulation DET crosses THR 43, 64, 50 and 28 ns after the off edge (tt,
ss_cold, ss_hot, ff_hot, 22 mV), within 1 ns of the formula; the comparator
adds 15 to 22 ns on this slow ramp (7 to 9 ns on the on edge), which makes
the flag delays below.

| case | tau ns | U mV | Δ mV | δ mV | formula ns | off edge ns (sim) | on edge ns (sim) |
|---|---|---|---|---|---|---|---|
| tt, 22 mV | 10.4 | 37.4 | 115 | 11.6 | 42 | 60 | 16 |
| ss_cold, 22 mV | 10.1 | 32.3 | 168 | 10.4 | 63 | 83 | 15 |
| ss_hot, 22 mV | 13.2 | 42.5 | 117 | 13.4 | 49 | 73 | 20 |
| ss_hot, 15 mV | 13.2 | 42.5 | 74 | 13.5 | 33 | 58 | 23 |
| ff_hot, 22 mV | 10.4 | 42.4 | 77 | 12.7 | 28 | 43 | 18 |
| ff_hot, 35 mV | 10.4 | 42.4 | 122 | 12.5 | 40 | 57 | 15 |

Worst edge (each on and off edge of three bursts): 83 ns at ss_cold, under
the 100 ns target and the 200 ns limit; over mismatch 66 ns (10 samples, tt)
and 63 ns (5 samples, ss_hot, 15 mV). With large Δ the decay is nearly a
ramp at I/C, so the larger limited swing (docs/ifamp.md) is what makes
ss_cold the slowest corner. Scratch robustness runs (direct ngspice, same
deck): IF phase at the key edges 0, pi/4, pi/2, 3pi/4 at ss_hot and ss_cold
(worst 86 ns); key edges of 50 ns in place of 1 ns (worst 98 ns, ss_cold); no
extra FLAG edge in any of them.

## Settling after enable (review R5)

DET and THR fall together from VDD at the same I/C. DET 3 us after enable
against the mean of 3.6 to 4.1 us: 0.005% (tt), 0.008% (ss_cold), 0.011%
(ss_hot), 0.002% (ff_hot); at most 0.012% over 5 samples at ss_hot. FLAG
edges over the whole run (power-down, enable, ready, three bursts) beyond two
a burst: 0 at every corner and sample run.

## Current

30 uA from VDD at tt (20 uA detector, 10 uA replica, 1.9 uA hysteresis leg
while FLAG is high) plus the 10 uA from iref: 40 uA against the plan's 100 uA.

## Not met or not run

- h larger than the 40 MHz ripple (R3): not met, h is 4 to 7 mV against 24 to
  38 mV of ripple. With h above the ripple, Voff would have to exceed
  3 sigma + h, about 40 mV at ss_hot, and THR + 3 sigma + ripple would then
  pass the smallest step there (61 mV). No extra FLAG edge was seen with the keyed stand-in, at any phase,
  or with 50 ns key edges, because the ripple only appears while the envelope
  is far above THR; a second envelope pole would be the fix if the whole
  receiver shows chatter.
- Noise, and runs with the real iref and front end.
