# ifamp: less than the planned 13 dB a stage

Seen: the first cut's IF stage (RL 2.31 kohm, Cc 2.05 pF) gave over a dB
less than the planned 13 dB a stage. Seen while the first cut was designed (2026-12-22), in a scratch back-end deck that was not kept; its figures are not given here.

Cause: gm x RL = 2.28 mS x 2.31 kohm was the plan, but the pair's ro at
L = 0.15 um is 11.3 kohm (RL || ro = 1.92 kohm), and the gate with its Miller
capacitance is 0.31 pF against Cc = 2.05 pF (-1.2 dB of coupling loss).

Fix: Cc = 4.05 pF (-0.6 dB), RL = 2.8 kohm (RL || ro = 2.24 kohm) and Cband
to keep the band edge near 80 MHz. The stages were later sized apart for
review D1 (docs/ifamp.md); their gains today are in docs/ifamp.md and
docs/crossings.md (bench back_ac).
