# envdet/cmp: FLAG chatters at the on edge of a small burst at a crossing corner

Seen: bench `back` at the crossing corner x_ff_hot_lv (ff, 1.62 V, 85 C,
passives low; signoff/crossings/wurx-crossings.toml), vif = 15 mV at the
iffilt input, schematic: false_edges = 6, one extra rise and fall at the
start of each of the three bursts. FLAG rose 24.9 ns after the key edge
(DET 3.6 mV under THR, after the comparator's delay on a 40 MHz peak), fell
3.8 ns later on the next ripple trough, and rose for good 6 ns after that.
There the step is 36 mV with 24 mV of ripple and h = 6.6 mV (trough 11.5 mV
over THR later in the burst). The same bench at vif = 0.84 V there, at
15 mV at the other three crossings and at 15, 22 and 35 mV at the four
locked corners (four IF phases each) shows no extra edge. Not fixed.

Cause: the hysteresis h (4 to 7 mV) is smaller than the 40 MHz ripple at
DET (review R3, pending `slicer-hysteresis`). While the envelope is still
rising through the threshold, one ripple trough can fall below THR - h
after FLAG has set. The rows' level (-45 dBm: 20 to 25 mV at the iffilt
input at the four corners, from conv less back_ac's IF gain) leaves the
envelope far enough above THR; a weaker tone (about 3 dB under -45 dBm) at
the fast, low-supply crossing does not.

Fix, not done: a second envelope pole that takes the 40 MHz ripple down
before the comparator (an RC of about 10 ns on DET and the same on THR,
so that R5's equal C/I holds), or a larger h with a larger Voff (the window
of docs/cmp.md has 5 to 8 mV to give at ss_hot and ss_cold). Either moves
the sensitivity (review D8) and belongs with that work.

## Fixed (review E4), 2026-12-23

Fix done: a twin-T notch at the IF's second harmonic between the
followers' node and the comparator (cells/envdet.spice, docs/envdet.md)
takes the 40 MHz ripple at the comparator's input under h at every locked
corner near the model's sensitivity (0.07 to 0.36 h at vif = 2 mV, bench
back). Rerun at the crossing on the three-stage chain, `signoff sim
signoff/crossings/wurx-crossings.toml back --corner x_ff_hot_lv --at
vif=0.015,0.84` and at 3 and 4 mV, schematic: false_edges = 0 in each;
at 15 mV the step is now 203.5 mV (the middle IF stage), the ripple at DET
5.98 mV against h = 7.33 mV; at 3 mV (step 36.0 mV, lowest trough 21.9 mV
over THR) the ripple is 2.63 mV against 6.56 mV. At 1.5 and 2 mV FLAG never
rose there. The crossings as a whole are rerun by the lead.
