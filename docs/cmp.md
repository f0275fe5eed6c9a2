# cmp: PMOS-input comparator with the ready gate, and the slicer window

Cell `cells/cmp.spice`, `.subckt cmp INP INN READY FLAG VDD VSS IBP ENB`,
INP = DET, INN = THR. In the receiver `wurx` = `wurx_front` + `cmp`
(cells/wurx.spice), so that a bench can put a DC source between THR and the
comparator (rx_offset, review C2) with no switch in the product.

Every figure is a schematic simulation (ngspice, kit models, junction
areas, estimated wire loads) of a committed bench run through signoff,
biased by the real `iref` (review D6; no ideal 10 uA source anywhere):

- `slicer` (benches/slicer.sp): iref, iffilt fed from 300 ohm per side at
  rest, wurx_if (both ifamp stages and envdet), cmp, FLAG 50 fF; a source in
  series with THR at the comparator ramps from +10 mV to -30 mV at 5 mV/us
  after READY. It prints voff_mv (THR - DET at rest), trip_mv (the rise of
  DET over rest that sets FLAG: Voff plus the comparator's offset), cmp_os_mv
  (trip_mv - voff_mv) and h_mv. Mismatch: `--samples 30`.
- `back` (benches/back.sp): the same back end with a keyed 20 MHz IF.
- `rx`, `rx_offset` (benches/rx.sp, benches/rx_offset.sp): the receiver;
  rx_offset is rx with the source vos between THR and the comparator.

## Circuit

- Bias: MD (8/2 um) takes the 10 uA at IBP; MS mirrors it into the PMOS
  diode MP0 (10/1 um).
- First stage: PMOS pair MP1/MP2, 300/0.15 um each (W·L = 45 um²), body at
  their common source, tail MPT 30 uA; NMOS mirror load MN1/MN2 (6/2 um).
  O1 rises when DET > THR.
- Second stage: MN3 (= MN1) against MP3 (15 uA); O2 falls when DET > THR.
- Logic of kit MOS: inverter to D1, NAND3 of D1, READY and ENL, inverter to
  FLAG (drives 50 fF, rail to rail). ENL = not ENB, made inside. FLAG is low
  whenever READY is low or ENB is high, whatever the inputs do.
- Power-down: IBP tied low, PMOS bias gate tied high, O1 tied low, O2 tied
  high, so no node floats. Off PMOS in the logic have L = 0.3 um.

L = 0.15 um for the input pair: in this kit the pfet_01v8 |Vt| is lowest at
short L, and DET sits at 0.60 V at ss_hot and 0.64 V at ss_cold (slicer,
back), which leaves the tail its headroom.

## Offset (slicer, schematic)

| | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Voff = THR - DET at rest | 16.96 mV | 14.24 | 19.44 | 19.67 |
| trip (DET rise that sets FLAG) | 17.37 mV | 14.88 | 19.77 | 19.98 |
| comparator offset, systematic (trip - Voff) | 0.41 mV | 0.64 | 0.34 | 0.31 |
| h (THR, FLAG low less FLAG high) | 5.19 mV | 3.77 | 5.87 | 6.62 |

The trip includes the comparator's delay on the 5 mV/us ramp (about 0.1 mV:
it moved by 0.14 mV between 10 and 5 mV/us at tt). A DC sweep of the same
source gave a systematic offset near -5 mV at tt that the ramp does not
show; its operating points fell back to gmin stepping at every point, and
the sweep is not used.

Mismatch, 30 samples (slicer, `--samples 30`, the same draws at each
corner):

| | tt mean | tt sigma | ss_hot mean | ss_hot sigma | ss_hot min .. max |
|---|---|---|---|---|---|
| Voff | 16.86 mV | 1.07 mV | 19.35 mV | 1.06 mV | 17.08 .. 21.16 |
| comparator offset | 0.44 mV | 1.21 mV | 0.35 mV | 1.21 mV | -2.04 .. 3.06 |
| trip (the slicer offset) | 17.30 mV | 1.29 mV | 19.70 mV | 1.29 mV | 16.80 .. 21.85 |
| h | 5.22 mV | 0.15 mV | 5.90 mV | 0.16 mV | 5.62 .. 6.19 |

sigma_off, the spread of the trip, gathers detector to replica, comparator
and the IF offset (the second ifamp's mismatch is inside the back end):
1.29 mV, so 3 sigma_off = 3.9 mV from the run. The Pelgrom estimate with the
kit's numbers (pfet 5.856 mV·um, nfet 3.356 mV·um): detector to replica
0.98 mV, comparator pair 1.23 mV and loads 0.82 mV referred to the input,
together 1.78 mV, 3 sigma 5.3 mV. The rx_offset rows apply **±5.5 mV**: the
larger of the two rounded up, since 30 samples put sigma's upper 95% bound
at 1.34 x 1.29 = 1.73 mV (5.2 mV at 3 sigma).

## Slicer window at ss_hot (review R3), with the real reference

THR is where FLAG sets: trip = Voff + comparator offset above DET's rest.
While FLAG is high THR is lower by h. The two inequalities of the plan, with
the ss_hot figures above and the back-end's smallest step (vif 15 mV at the
iffilt input, back, ss_hot) and the receiver's step at -45 dBm (rx, ss_hot):

| | back, vif 15 mV | rx, -45 dBm |
|---|---|---|
| DET at rest | 602.4 mV | 602.5 mV |
| trip | 19.77 mV (nominal; 19.70 mV mean of 30 samples) | - |
| h | 5.9 mV | - |
| step Δ (mean DET in the burst - rest) | 57.9 mV | 140.8 mV |
| ripple at DET, peak to peak | 21.0 mV | 31.2 mV |
| lowest DET trough over THR in the burst | 34.1 mV | 112.2 mV |

1. FLAG falls after a burst: rest + 3 sigma_off + h < rest + trip:
   5.5 + 5.9 = 11.4 mV < 19.7 mV, margin 8.3 mV (16.80 mV at the lowest
   sample: 5.4 mV). At ss_cold, where U and so Voff and h are smallest:
   5.5 + 3.8 = 9.3 < 14.2 mV, margin 4.9 mV.
2. FLAG stays high in the burst: trip + 3 sigma_off + ripple < Δ:
   19.7 + 5.5 + 21.0 = 46.2 mV < 57.9 mV, margin 11.7 mV; seen directly, the
   lowest trough stays 34.1 mV above THR (THR being low by h), against
   3 sigma_off + (trip - Voff) of about 6 mV. In the receiver at -45 dBm
   (rx, ss_hot): 19.7 + 5.5 + 31.2 = 56.4 mV < 140.8 mV; trough 112.2 mV.
   The back bench's 15 mV IF is about 4 dB under what -45 dBm gives at
   ss_hot (conv 49.2 dB less back_ac's 26.1 dB of IF gain: 25 mV).
3. h larger than the ripple: not met (5.9 against 21.0 mV); the reason that
   stands is in docs/envdet.md (pending `slicer-hysteresis`).

Shown on the receiver by the rx_offset rows at ss_hot (schematic, -45 dBm):
vos = -5.5 mV, worst edge 95.8 ns (off edges 95.6 to 95.8 ns, on edges
16.2 ns), no false edge; vos = +5.5 mV, worst edge 77.0 ns (on edges 18.1
ns), no false edge; rx itself at ss_hot (vos = 0): 84.5 ns.

## The window at -65 dBm (review D8), three IF stages

With the middle ifamp stage (docs/ifamp.md) the slicer's threshold circuit
is unchanged (Voff, h, the comparator), so the 3-sigma offset of ±5.5 mV
stands; what moves is the step a weak tone makes. Receiver at -65 dBm
(rx_offset, `--at pin_dbm=-65`, LNA and mixer extracted, the rest
schematic), figures of the first burst:

| corner | vos | worst edge | false edges | step Δ | ripple | lowest trough over THR |
|---|---|---|---|---|---|---|
| tt | +5.5 mV | 46.7 ns | 0 | 67.5 mV | 27.0 mV | 42.3 mV |
| ss_cold | +5.5 mV | 46.5 ns | 0 | 43.3 mV | 14.9 mV | 25.5 mV |
| ss_hot | +5.5 mV | 42.6 ns | 0 | 50.4 mV | 19.3 mV | 27.3 mV |
| ff_hot | +5.5 mV | 34.7 ns | 0 | 59.6 mV | 34.8 mV | 29.4 mV |
| ff_hot | -5.5 mV | 48.1 ns | 0 | 59.6 mV | 34.8 mV | 29.4 mV |
| tt | -5.5 mV | 65.4 ns | 0 | 67.5 mV | 27.0 mV | 42.3 mV |
| ss_cold | -5.5 mV | 74.6 ns | 0 | 43.3 mV | 14.9 mV | 25.5 mV |
| ss_hot | -5.5 mV | 62.0 ns | 0 | 50.4 mV | 19.4 mV | 27.5 mV |

rx_offset at -45 dBm, ss_hot (the rows wake_offset, quiet_offset): vos -5.5
mV 130.7 ns, +5.5 mV 112.4 ns, no false edge. The slicer bench was not
rerun with the three-stage chain (its threshold circuit is unchanged).
The trough is DET - THR at the comparator's THR input less vos (the bench
measures at THR inside wurx_front), so with vos = +5.5 mV the comparator
sees it 5.5 mV lower: 20 mV (ss_cold) at the least, against 3 sigma_off
plus the comparator's own offset, about 6 mV. Inequality 2 at ss_hot with
the rx figures: 19.7 + 5.5 + 19.3 = 44.5 mV < 50.4 mV.

## Speed

Flag delays of the back end (back) are in docs/envdet.md: on edges 23 to 29
ns at worst, off edges 34 to 102 ns at the -45 dBm levels and 93 to 144 ns
at 0.84 V over corners and IF phase.

## Not run

Comparator noise; metastability on a DET that crosses THR very slowly; the
slicer bench at ss_cold over mismatch (its nominal is in the first table).
