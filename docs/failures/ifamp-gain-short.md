# ifamp: 11.3 dB a stage in place of 13 dB

Seen: back_ac dev deck, first cut (RL 2.31 kohm, Cc 2.05 pF): 11.3 dB a
stage at tt, 9.9 dB at ff_hot, 22.7 dB for the two stages, schematic,
2026-12-22.

Cause: gm x RL = 2.28 mS x 2.31 kohm was the plan, but the pair's ro at
L = 0.15 um is 11.3 kohm (RL || ro = 1.92 kohm), and the gate with its Miller
capacitance is 0.31 pF against Cc = 2.05 pF (-1.2 dB of coupling loss).

Fix: Cc = 4.05 pF (-0.6 dB), RB 40 kohm to keep the 0.9 MHz high-pass, RL =
2.8 kohm (RL || ro = 2.24 kohm), and Cband 0.51 pF to keep the band edge near
80 MHz: 12.7 / 13.05 dB, 25.75 dB for two stages at tt (23.3 dB ff_hot,
28.7 dB ss_cold).
