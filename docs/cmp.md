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

With envdet's notch (review E4) and its AC-coupled followers (review F1,
docs/envdet.md), on the three-stage chain, 2026-12-23:
`signoff sim signoff/notes/wurx-notes.toml slicer --corner
tt,ss_cold,ss_hot,ff_hot` runs 30 mismatch samples at each corner (the
same seeds at each); mean / sigma [least, largest]:

| | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Voff = THR - DET at rest | 17.30 / 0.83 mV | 14.67 / 0.87 | 19.79 / 0.83 | 20.00 / 0.82 |
| comparator offset (trip - Voff) | 0.24 / 1.63 mV | 0.38 / 1.72 | 0.14 / 1.63 | 0.14 / 1.55 |
| trip, the DET rise that sets FLAG (the slicer offset) | 17.53 / 1.86 mV [13.74, 20.78] | 15.05 / 1.93 [10.94, 18.36] | 19.93 / 1.85 [16.10, 23.12] | 20.14 / 1.80 [16.72, 23.35] |
| h (THR, FLAG low less FLAG high) | 5.31 / 0.17 mV | 3.91 / 0.16 | 5.95 / 0.17 | 6.67 / 0.16 |

The design before F1 (DC-coupled followers, 20 uA), the same bench and
day: trip sigma 1.69 (tt), 1.74 (ss_cold), 1.67 (ss_hot), 1.66 mV (ff_hot),
Voff sigma 0.97 to 1.02 mV, comparator offset sigma 1.30 to 1.49 mV. The
comparator did not change; its sigma moved because the new devices in
envdet, ahead of cmp in the netlist, shift which random draws cmp's devices
take (30 samples give sigma to about +-13 %). Voff's sigma fell: the IF
chain's offset no longer reaches the followers. This note's earlier figures, trip
sigma 1.93 to 2.11 mV, were run on an earlier tree (which change since
moved them was not traced); the model's sigma_os (2.11 mV) and the
rx_offset rows' +-6.4 mV come from them and stay above the new figures.

The nominal part (bench back_ac's operating point): Voff 17.19, 14.45,
19.63, 19.94 mV. The trip includes the comparator's delay on the 5 mV/us
ramp (about 0.1 mV: it moved by 0.14 mV between 10 and 5 mV/us at tt, on the
two-stage chain). A DC sweep of the same source gave a systematic offset
near -5 mV at tt that the ramp does not show; its operating points fell
back to gmin stepping at every point, and the sweep is not used.

sigma_off, the spread of the trip, gathers detector to replica, comparator
and what of the IF chain reaches the detector: 1.80 to 1.93 mV, so 3
sigma_off = 5.4 to 5.8 mV, inside the +-6.4 mV the rx_offset rows apply.
The Pelgrom estimate with the kit's numbers (pfet 5.856 mV·um, nfet 3.356
mV·um): detector to replica 0.98 mV, comparator pair 1.23 mV and loads 0.82
mV referred to the input, together 1.78 mV, 3 sigma 5.3 mV.

## Slicer window with the notch and the AC coupling (reviews R3, E4, F1)

THR is where FLAG sets: trip = Voff + comparator offset above DET's rest.
While FLAG is high THR is lower by h. The three inequalities, with the
comparator's inputs after envdet's notch, 3 sigma_off = 5.8 mV (the largest,
ss_cold) and the means above:

1. FLAG falls after a burst: 3 sigma_off + h < trip: ss_cold 5.8 + 3.9 =
   9.7 < 14.7 mV (margin 5.0), ss_hot 5.8 + 6.0 = 11.8 < 19.8 (8.0), tt
   11.1 < 17.3, ff_hot 12.5 < 20.0. With the rows' 6.4 mV: ss_cold 10.3 <
   14.7 (4.4).
2. FLAG stays high in the burst: trip + 3 sigma_off + ripple < step. Near
   the sensitivity (back, vif 2 mV, docs/envdet.md): ss_hot 19.8 + 5.8 +
   2.2 = 27.8 < 36.9 mV; ff_hot 20.0 + 5.8 + 2.5 = 28.3 < 28.8 mV (the
   vif 2 mV step at ff_hot is 5 % under the design before F1's 30.8 mV: the
   coupling's loss of swing; 2 mV is a level, not the sensitivity, which is
   the model's, rx_offset below). At the rows' levels the margin shows
   directly as the trough.
3. h larger than the ripple (review R3, E4, F1): met at the comparator's
   input at every corner near the sensitivity (back at vif 2 mV: 0.07 to
   0.38 h), over 30 mismatch samples at ss_cold, ss_hot and ff_hot (bench
   ripple, row ripple_mismatch: worst 0.51, 0.45 and 0.50 h; 0.85, 0.69 and
   0.94 h before F1),
   and at -45 dBm (back, 22 mV: 0.33 to 0.81 h, DET 139 to 211 mV over THR).

## The window at the model's sensitivity plus 1 dB (review E4)

Before F1 (DC-coupled followers; not rerun here). Receiver, rx_offset (lna and mixer extracted, the rest schematic), at the
model's sensitivity plus 1 dB with the 3-sigma slicer offset against it in
each direction: the rows wake_sens_C, quiet_sens_C of signoff/wurx.toml,
`signoff sim signoff/wurx.toml rx_offset --corner C --at
vos=-0.0055,0.0055 --at pin_dbm=LEVEL --samples 0`, 2026-12-23. Figures of
the first burst, at the comparator's inputs (ripple_mv at DET, hyst_mv at
THR):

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

The trough is DET - THR at the comparator's THR input less vos (the bench
measures at THR inside wurx_front), so with vos = +5.5 mV the comparator
sees it 5.5 mV lower.

Before the notch, at -65 dBm (rx_offset, the same benches, 2026-12-22), the
ripple at DET was 14.9 (ss_cold) to 34.8 mV (ff_hot) against h of 3.8 to
6.7 mV; no false edge there either, since the steps (43 to 68 mV) kept the
troughs 25 to 42 mV over THR.

## Speed

Flag delays are in docs/envdet.md (back, IF phase 0, with the AC coupling):
on edges 50 to 60 ns near the sensitivity (vif 2 mV), 14 to 22 ns at 22 mV;
off edges 97 to 154 ns at 22 mV (about -45 dBm) and 117 to 182 ns at
0.84 V, 186.5 ns at worst through forty bursts at 0.84 V (backtrain); the
receiver at -10 dBm before F1 170.6 ns (ss_hot) and 132.3 ns (ff_hot).

## Not run

Comparator noise; metastability on a DET that crosses THR very slowly; the
slicer bench's nominal run with the notch (only its 30 samples a corner).
