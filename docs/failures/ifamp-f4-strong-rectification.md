# Review F4's first cut: a larger first-stage swing rectified at the middle stage's gates

## What happened

Review F4's first cut (commit 3915ca6) put the first and middle ifamp stages'
pair at L = 0.25 um with RL 5.25 kohm (lrl = 30) and Cband 0.13 pF: +4.94 to
+5.19 dB of IF gain (bench modelif, four corners) and the model's sensitivity
-68.7 dBm at tt and -67.4 dBm at ss_hot (bench model), against -64.6 and
-63.2 dBm before. Bench strong (-10 dBm bursts, the enabled receiver, lna and
mixer extracted, `signoff sim signoff/wurx.toml strong --corner C --samples
0 -j 1`, 2026-12-24) then read 186.4 ns at ss_hot (161.5 ns before,
docs/convergence.md) and 243.1 ns at ff_hot (114.4 ns before): row
wake_strong (at most 200 ns) missed at ff_hot, on the third burst's off edge.

## Cause

A scratch copy of that ff_hot run with the IF nodes saved (same netlist;
its third off edge read 135.2 ns, the first two 124.2 and 129.3 ns: DET sits
at THR after the burst, so the edge moves with the run's time steps) shows,
as the differential mean 150 to 200 ns after each burst: 32 to 37 mV at the
middle stage's gates, 307 to 354 mV at its outputs, and -69 to -90 mV at the
detector's followers' gates, where U ln cosh(d/2U) is about Voff. The first
stage's limited swing is Itail RL, 1.25 times larger with RL 5.25 kohm: the
middle stage's gates swung down to 0.35 V with VCM at 0.98 V. There the
n+ ends of the RB bypass switch and its dummy (on the gate, in the p-well on
VCM) are forward biased on each negative peak, and the gates' common mode
rose by 70 mV through the burst (0.984 to 1.06 V): the rectified charge on
Cc, unequal between the sides at the burst's end, decays through RB with
tau 435 ns and passes the middle stage's gain (also 1.3 times larger).

## Tried

- Both slow couplings slower (first RB 500 kohm, middle 200 kohm), same
  scratch copy: 24 to 31 mV left at the middle gates, -33 to -55 mV at the
  followers' gates 150 to 200 ns after the bursts, worst off edge 119.2 ns.
  Less, not gone: the rectification stays.
- The first stage at RL 4.2 kohm again and the gain taken at the middle
  stage (RL 7.35 kohm), middle RB 100 kohm: scratch strong at ff_hot
  134.1 ns; the middle gates now swing down to 0.43 V, their common mode up
  0.02 V through the burst, but the followers' gates still sit -67 to
  -92 mV apart 150 to 200 ns after the bursts (the middle stage's larger
  gain on its gates' residue).

## Fix

The first stage back at RL 4.2 kohm, the gain at the middle stage (RL
7.35 kohm), both pairs at L = 0.25, the middle RB at 100 kohm as before:
scratch strong at ff_hot 134.1 ns, 0 false edges. The middle RB at
200 kohm (commit a69f07c) read 128.5 ns in bench strong at ff_hot but missed
row if_settle_mismatch (4.83 % at ss_cold) and was dropped. Figures in
docs/ifamp.md, "Review F4: IF gain (issue 17)".
