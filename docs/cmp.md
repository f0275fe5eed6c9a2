# cmp: PMOS-input comparator with the ready gate, and the slicer window

Cell `cells/cmp.spice`, `.subckt cmp INP INN READY FLAG VDD VSS IBP ENB`,
INP = DET, INN = THR. Every figure is a schematic simulation (ngspice, kit
models, junction areas, estimated wire loads), run 2026-12-22 with ideal
10 uA sources in place of `iref`, in scratch dev decks: `back` (the back end
with a keyed stand-in IF, see docs/envdet.md for its run folders) and `cmp_os`
(cmp alone, INP ramped 40 mV over 2 us about INN = vdd - 1.0 V and back,
READY high; run folders build/signoff/dev-back.sim.cmp_os, four corners, and
dev-back.mc.cmp_os, 10 mismatch samples at tt).

## Circuit

- Bias: MD (8/2 um) takes the 10 uA at IBP; MS mirrors it into the PMOS
  diode MP0 (10/1 um).
- First stage: PMOS pair MP1/MP2, 300/0.15 um each (W·L = 45 um²), body at
  their common source, tail MPT 30 uA; NMOS mirror load MN1/MN2 (6/2 um).
  O1 rises when DET > THR.
- Second stage: MN3 (= MN1, 15 uA at balance) against MP3 (15 uA), so the
  trip is at balance; O2 falls when DET > THR.
- Logic of kit MOS: inverter to D1, NAND3 of D1, READY and ENL, inverter to
  FLAG (drives 50 fF, rail to rail). ENL = not ENB, made inside. FLAG is low
  whenever READY is low or ENB is high, whatever the inputs do.
- Power-down: IBP tied low, PMOS bias gate tied high, O1 tied low, O2 tied
  high, so no node floats. Off PMOS in the logic have L = 0.3 um.

L = 0.15 um for the input pair: in this kit the pfet_01v8 |Vt| is lowest at
short L (|Vgs| 0.60 V at 10 uA in 100/0.15 um at tt against 0.98 V at L = 0.5,
ss_cold 0.83 V), and DET sits at 0.545 V at ss_cold. Tail headroom (op of
the back end): Vsd 0.27 V against Vdsat 0.14 V at ss_cold, 0.47/0.16 V tt,
0.54/0.18 V ss_hot, 0.68/0.18 V ff_hot.

## Offset and speed

| | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| trip on the rising ramp (mV, INP - INN) | 0.80 | 1.13 | 0.81 | 0.64 |
| trip on the falling ramp (mV) | -0.28 | -0.20 | -0.52 | -0.36 |
| current from VDD (uA, + 10 uA from iref) | 42 | 38 | 40 | 46 |

The two trips differ by the delay on a 20 mV/us ramp; their mean is the
systematic offset, 0.14 to 0.46 mV. Random offset over 10 samples at tt:
sigma 1.06 mV (cmp_os, dev-back.mc.cmp_os). Pelgrom with the kit's numbers
(pfet 5.856 mV·um, nfet 3.356 mV·um): pair 5.856/sqrt(45) x sqrt(2) =
1.23 mV; loads 3.356/sqrt(12) x sqrt(2) = 1.37 mV, referred to the input by
gm_n/gm_p = 12/20: 0.82 mV; together 1.49 mV.

From the DET/THR crossing to FLAG at vdd/2 (back, 22 mV): 15 to 22 ns on the
off edge, where DET decays slowly through THR (17 ns tt, 18.5 ss_cold,
22 ss_hot, 15 ff_hot), and 7 to 9 ns on the on edge. The flag delays of the
whole back end are in docs/envdet.md.

## Slicer window (review R3)

Numbers at ss_hot with the smaller IF (15 mV peak differential at the first
ifamp), schematic, run folders dev-back.back.ss_hot_15m and
dev-back.mc.ss_hot_15m (5 mismatch samples); sigma_off from the 10-sample
runs at tt (mismatch is the same draw law at every corner).

sigma_off gathers detector to replica, comparator and IF offset:

| term | from simulation | Pelgrom, kit numbers |
|---|---|---|
| detector to replica, IF offset included | 0.83 mV (sigma of Voff, 10 samples, tt); 0.73 mV (5, ss_hot) | 0.98 mV |
| comparator | 1.06 mV (10 samples, tt) | 1.49 mV |
| IF offset alone | inside the first row | 0.07 mV: the second ifamp's DC offset (4.7 mV differential, sigma) moves DET by (d/2)²/(2U) |
| sigma_off | 1.35 mV | 1.78 mV |
| 3 sigma_off (used below: the larger) | 4.0 mV | 5.3 mV |

| | value at ss_hot, 15 mV |
|---|---|
| baseline (DET, IF off) | 607.9 mV |
| THR - baseline (Voff) | 19.4 mV (5 samples 18.1 to 20.0) |
| h | 5.9 mV (5 samples 5.7 to 6.1) |
| smallest step Δmin (mean DET in the burst - baseline) | 61.5 mV (5 samples: 58.8 at least) |
| 40 MHz ripple at DET, peak to peak | 23.9 mV (5 samples: 27.3 at most) |

1. baseline + 3 sigma_off + h < THR: 5.3 + 5.9 = 11.2 mV < 19.4 mV, margin
   8.2 mV (6.9 mV with the lowest sampled Voff). At ss_cold, where U and
   so Voff and h are smallest: 5.3 + 4.2 = 9.5 < 14.6 mV, margin 5.1 mV.
2. THR + 3 sigma_off + ripple < baseline + Δmin: 19.4 + 5.3 + 23.9 =
   48.6 mV < 61.5 mV, margin 12.9 mV; with the sampled extremes (Voff 20.0,
   ripple 27.3, step 58.8) 52.6 < 58.8 mV, margin 6.2 mV.
3. Seen directly: the lowest DET trough in the burst stays 36.3 mV above THR
   (THR being low by h while FLAG is high) at ss_hot 15 mV; 35.3 mV at least
   over the 5 samples; 36.1 mV at ff_hot with 22 mV.
4. h larger than the ripple: not met (5.9 mV against 23.9 mV), see
   docs/envdet.md; no extra FLAG edge in any run.

The window is wide because the limited swing is larger than planned
(docs/ifamp.md): the step is 61 mV at its smallest, not the planned 17 mV.
The IF level at which FLAG stops following the bursts at ss_hot lies between
7 and 8.5 mV peak differential (scratch direct runs), 5 to 6.9 dB under the
15 mV expected at -45 dBm.

## Not run

Comparator noise; metastability on a DET that crosses THR very slowly; the
real iref's ENB/READY edges.
