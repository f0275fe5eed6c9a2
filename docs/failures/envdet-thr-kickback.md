# envdet: a resistor on THR let the comparator's kickback slow the off edge

Seen: bench `back` (signoff/notes/wurx-notes.toml, `--at vif=0.84`), tt,
schematic, 2026-12-23, first try at review E4: an RC second pole on DET
(32 kohm, 0.8 pF, CD cut to 4.6 pF) and the same RC on THR, "so the
replica tracks". The off edge at vif = 0.84 V took 198.8 ns against
125.9 ns for the design before (the same bench on the committed envdet).
The waveforms (the same deck rerun with DET, THR and the comparator's
nodes written out) showed THR at the comparator falling 14 mV (798.6 to
784.6 mV) during the off edge while the replica's own node stayed at
798.6 mV.

Cause: while DET is far above THR, the comparator's PMOS on THR (MP2)
sits in triode with its drain O1 pulled up to the common source TS, which
rides about 0.53 V over DET. When DET falls 200 mV at the off edge TS falls
with it, and MP2's whole gate capacitance (about 0.4 pF, hand) couples the
fall into THR. The replica followers (3.7 kohm with 2.7 pF) hold THR
against it; 32 kohm behind 0.8 pF does not, so THR dips by about 14 mV and
DET must fall that much further: the dip acts as a larger hysteresis for
some 50 ns.

Fix: no resistor on THR. THR carries no ripple (its followers sit on the IF
common mode), so it needs no second pole; the replica's C/I stays equal to
DETA's (R5) with CR = (CD + the filter's capacitors)/2. The kickback on DET's
side is regenerative (it pushes DET the way it is already going), so the
filter stays there. Same bench and corner with the resistor on THR removed:
172.6 ns (the rest was the filter's own delay, docs/failures/envdet-single-pole-delay.md).
