# Sensitivity stretch (review D8): a third IF stage; the -65 dBm target met, the -10 dBm off edge at ff_hot not

The stretch row wants -65 dBm. Before this change FLAG followed -55 dBm and
missed -60 dBm at tt, and the back end's threshold sat near -51 dBm at
ss_hot (review D8): the slicer threshold (trip = Voff + the comparator's
offset, 14 to 20 mV over the corners, docs/cmp.md), not noise, set it. The
target set for the circuit: `rx_offset` at `pin_dbm = -65` with the 3-sigma
slicer offset in each direction (vos = +5.5 mV raises the threshold, a late
or missed on edge; -5.5 mV lowers it, a FLAG that stays high), edge_ns at
most 200 and false_edges 0 at tt, ss_cold, ss_hot and ff_hot, every other
transistor row held.

Every figure below is a simulation of a committed bench run through signoff
(`signoff sim CONFIG BENCH --corner C --at ...`), the LNA and mixer
extracted (build/extracted, `make extract`) in `rx` and `rx_offset`, the
other blocks schematic; the `back` runs are schematic.

## Before: the two-stage chain at a -65 dBm level

Bench `back` (signoff/notes/wurx-notes.toml), the design before this
change, vif = 4 mV at the iffilt input (about -61 dBm at tt; -65 dBm gives
about 2.5 to 3 mV there, see below): DET's step 5.5 mV (tt) and 5.8 mV
(ss_hot) against a trip of 17 to 20 mV; FLAG never rose (every edge measure
empty), at vif = 2.5 mV neither.

## Attempt 1a: a middle ifamp stage with the fast coupling (failed)

Change: a third ifamp stage between the first and the limiting stage, biased
by a new 10 uA leg of iref (IBP_IFM), sized as the limiting stage's input
(Cc 1.8 pF, RB 8 kohm, tau about 22 ns) with the first stage's load
(RL 4.2 kohm, Cband 0.24 pF): `xifm ... ifamp wc=30 lrb=8 lrl=24 wcb=11`.
The thought: the fast coupling clears the residue of a burst, as it does at
the limiting stage (review D1, docs/ifamp.md), for about +12 dB.

Runs:
- `rx_offset --corner tt --at pin_dbm=-65 --at vos=0.0055`: met, worst edge
  40.5 ns, no false edge, step 42.7 mV, lowest trough 20.6 mV over THR,
  power 4.94 mW.
- `back --at vif=0.84` (the mixer's output at -10 dBm), IF phase 0 at the key
  edges: off edge 226.4 ns (ss_hot) and 218.8 ns (ss_cold), against 200 ns.
  The same bench with the middle stage's RL at 6.3 kohm and the limiting
  stage's at 4.2 kohm (more gain): 249 ns (ss_hot), 248 ns (ss_cold).

Cause: two fast couplings in a row. The first stage limits at -10 dBm; its
square (about 0.6 V differential) leaves, through the middle stage's 22 ns
coupling, a residue of 147 mV at the middle stage's gates when the burst
stops (B T/(4 tau), one IF cycle averaged, 0 to 25 ns after the off edge),
(hand figure), which saturates the middle stage for about 50 ns. The
limiting stage's fast coupling differentiates that decaying pulse into an
undershoot at its gates, and DET, which follows the larger output, stays
above THR for about 200 ns. Bench back (ss_hot, vif 0.84 V) prints the
limiting stage's gates and IFO 50 to 100 ns after the edge: gate_ofs -69 mV,
out_ofs -383 mV, against 140 mV of out_ofs before the change.

## Attempt 1: the middle stage with the first stage's sizes (target met; -10 dBm at ff_hot failed)

Change: the middle stage takes the first stage's sizes, the slow coupling
(Cc 4.05 pF, RB 100 kohm, tau about 435 ns) and RL 4.2 kohm:
`xifm if1p if1n ifmp ifmn VDD VSS IBP_IFM ENB ifamp wc=45 lrb=100 lrl=24
wcb=11` in wurx_if (cells/wurx.spice), and the fifth IBP output of iref
(XMO6, XMPO6, cells/iref.spice). Its residue at the slow coupling is
B T/(4 tau) = 17 mV, which reaches the limiting stage's gates differentiated,
times tau2/tau1 (about 1/20); the first stage's own slow residue does the
same. The slow coupling is also a lighter load on the first stage than the
fast one was (Zin about 25 kohm at 20 MHz against 8 kohm - j4.4 kohm), so the
first stage's gain rises as well.

Runs (LNA and mixer extracted):

| row | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| rx_offset, -65 dBm, vos = +5.5 mV: worst edge, false edges | 46.7 ns, 0 | 46.5 ns, 0 | 42.6 ns, 0 | 34.7 ns, 0 |
| the same: DET step, lowest trough over THR | 67.5 mV, 42.3 mV | 43.3 mV, 25.5 mV | 50.4 mV, 27.3 mV | 59.6 mV, 29.4 mV |
| rx_offset, -65 dBm, vos = -5.5 mV: worst edge, false edges | 65.4 ns, 0 | 74.6 ns, 0 | 62.0 ns, 0 | 48.1 ns, 0 |
| rx, -45 dBm: worst edge, false edges | 110.3 ns, 0 | 121.9 ns, 0 | not run | not run |
| rx, -10 dBm: worst edge, false edges | 131.4 ns, 0 | 135.1 ns, 0 | 135.6 ns, 0 | **271.8 ns**, 0 (fails wake_strong, 200 ns) |

Other rows, the same design (LNA and mixer extracted where the bench has
them): rx at -45 dBm, tt: ready 2.47 us, settle_lna 0.023 %, settle_ifcm
0.0025 %, settle_det 0.0047 %, power 4.94 mW (4.52 mW before; 5.43 mW at
-10 dBm); mismatch samples 1 to 3 at tt: 109.1, 104.5, 113.1 ns, no false
edge (samples 4 and 5 not run). rx_offset at -45 dBm, ss_hot: vos -5.5 mV
130.7 ns, +5.5 mV 112.4 ns, no false edge. conv: 61.5 dB (tt), 55.7
(ss_cold), 60.5 (ss_hot), 62.1 (ff_hot). pdown at 85 C: 0.202 uA (ff_hot).
startup: iref_err at most 0.039 %, READY 2.17 to 2.92 us at both supply
ends. supply: no FLAG edge, READY 2.18 to 2.86 us after the ramp and 2.20
to 2.89 us after the dip. lna: S11 at most -14.4 dB, NF at most 3.97 dB.
lnastab: mu at least 1.011 (ss_cold). Not run: trim, rx at -45 dBm at
ss_hot and ff_hot (rx_offset at -65 dBm covers the function there),
slicer, back_ac, the crossings.

### The -10 dBm off edge at ff_hot (attempt 1, not met; mended in attempt 2 below)

rx at -10 dBm, ff_hot: off edges 246, 271 and 272 ns, against 200 ns (94.7
ns before the middle stage). DET falls from the burst to about 22 mV above
its rest within 75 ns and then hangs just above THR - h for about 150 ns
(rx_wave.txt of that run): a slow differential offset at IFO, about 90 mV.
The first stage's own residue, A/(omega tau1) for the mixer's large IF, now
passes a second slow-coupled stage with gain before the limiting stage's
fast coupling differentiates it; at ff_hot the mixer's IF at -10 dBm is the
largest. The back bench shows it: vif 0.84 V, ff_hot, phase 0, off edge
207 ns; vif 1.2 V, 280 ns.

Candidate mend, back bench only (the committed deck with the wurx_if line
changed, schematic, phase 0): the first stage's RB from 100 to 300 kohm
(lrb = 300, tau1 about 1.3 us), which cuts its residue three times: vif
1.2 V ff_hot 100.8 ns; vif 0.84 V: 125.9 ns (tt), 156.4 (ss_cold), 157.7
(ss_hot), 100.1 (ff_hot), no false edge. The middle stage's RB at 30 kohm
instead made it worse (260 ns at 0.84 V, ff_hot), and the limiting stage's
RB at 5 kohm helped less (166.7 ns at 1.2 V). Not in the cells: the rx and
rx_offset runs above are all with RB 100 kohm, and the mend needs the whole
row list again (rx at -10 dBm at four corners first, then the settling after
enable with a 1.3 us first coupling, and the -65 dBm rows).

Why it reaches: ahead of the detector the chain gains 10 to 16 dB more (conv
before and after at -70 dBm; back_ac not rerun), and the detector's step grows as the square of its input
at these levels, so the step at -65 dBm (43 to 60 mV over the corners) stands
well above the trip plus 5.5 mV (20 to 25 mV) and the ripple.

Not taken: more gain in the limiting stage (its RL at 3.5 kohm with the
first stage's at 6.3 kohm): back at 0.84 V, ss_hot, off edge 256 ns; the
larger limited swing makes a longer fall of DET and a larger residue.

## Attempt 2: attempt 1 with the first stage's RB at 300 kohm (met)

Change: `xif1 ... lrb=300` (RB 300 kohm, tau about 1.3 us) in wurx_if, and
the same in the benches that instantiate the IF stages as a load (lna,
lna_op, lna_sweep, mixer). Its residue, A/(omega tau1), is three times
smaller, so what passes the middle stage's gain no longer holds DET above
THR - h after a -10 dBm burst.

Run: `signoff sim signoff/wurx.toml rx --corner tt,ss_cold,ss_hot,ff_hot
--at pin_dbm=-10 -j 4`, LNA and mixer extracted, 2026-12-22: worst edge
105.5 ns (tt), 133.4 (ss_cold), 133.9 (ss_hot), 107.4 (ff_hot, 271.8 ns in
attempt 1), no false edge; READY 2.20 to 2.88 us; settle_lna at most
0.099 %, settle_ifcm 0.013 %, settle_det 0.028 % (ss_cold): the slower
first coupling still settles by 3 us. Mismatch samples 1 to 4 at tt: 101.9
to 111.2 ns, no false edge (samples 5 at tt and those at ss_cold were
stopped unfinished). Every other row of signoff/wurx.toml, the -65 dBm
function by the model and the rows at -45 dBm, is the clean-clone CI run's
(README.md, docs/model.md).

## The model on the two-stage chain (before attempt 1)

Bench model (wurx/modelbench.py) through `signoff sim signoff/wurx.toml
model`, 2026-12-22, on the two-stage design with the balanced LO start
(development runs; that design is no longer in the tree): sensitivity
-54.7 dBm (tt), -53.8 (ss_cold), -53.0 (ss_hot, ff_hot); noise at IFO 2.0
to 3.3 mV rms differential; model against transistors 0.55 to 0.89 dB. The
miss rate fell from 1 to 1e-12 within about 1 dB: the threshold, not noise,
set it (review D8).
