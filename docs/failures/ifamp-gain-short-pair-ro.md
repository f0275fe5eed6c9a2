# The IF stages' RL alone cannot buy +4 dB: the short pair's ro (review F4)

Review F4 (issue 17) asked for +4 to +6 dB of small-signal IF gain ahead of
the detector at every corner. The first try raised RL of the first and
middle ifamp stages at the same current (pair 150/0.15 um, 100 uA a side),
the cheapest way by the equation gain = gm (RL ‖ ro ‖ Zload) Cc/(Cc + Cg).

## What happened

A scratch copy of the model's IF deck (operating point and AC of bench
modelif's circuit, the stages as wired in wurx_if, schematic, 2026-12-24),
first plus middle stage gain at 20 MHz against the design before (28.51 dB at
tt, 28.96 dB at ss_hot):

| RL (lrl) | tt | ss_hot | pair Vds at ss_hot | pair ro at tt |
|---|---|---|---|---|
| 4.2 kohm (24), before | 28.51 dB | 28.96 dB | 0.755 V | 10.1 kohm |
| 6.3 kohm (36) | +2.6 dB | +2.4 dB | 0.523 V | 9.1 kohm |
| 7.35 kohm (42) | +3.2 dB | +2.9 dB | 0.408 V | 8.6 kohm |
| 8.4 kohm (48) | +3.5 dB | +2.8 dB | 0.294 V | 8.0 kohm |

## Cause

At L = 0.15 um the pair's output resistance is about 10 kohm at 100 uA
(tt; 7.4 kohm at ff_hot), the kit's short-channel DIBL, and it falls further
as the larger drop Id RL lowers the pair's Vds. With the next stage's input
(about 20 kohm at 20 MHz for the middle stage's gate through Cc, the limiting
stage's 8 kohm RB behind Cc for the middle stage) in parallel, RL ‖ ro ‖
Zload moves far less than RL: doubling RL gave +1.8 dB a stage at tt and
less at ss_hot, where the drain is already down to 0.29 V at 8.4 kohm.

## Fix

The pair of the first and middle stages at L = 0.25 um (W unchanged, 150 um,
W/L 600): ro 30 kohm at tt (42 at ss_cold, 35 at ss_hot, 22 at ff_hot), gm
within 1 %, Cgg 0.17 pF against 0.08 pF; with RL 5.25 kohm (lrl = 30) and
Cband 0.13 pF (wcb = 8) the two stages give +4.94 to +5.19 dB at the four
corners (bench modelif), at the same current. The replica MR stays at
L = 0.15, so VCM, and the RB bypass's overdrive with it, does not move
(docs/ifamp.md, "Review F4: IF gain (issue 17)").

Also tried (same scratch deck): L = 0.18 um (the kit's next bin) gave ro
16.7 kohm and +0.95 dB at lrl = 24; L = 0.2 um, inside the 0.18 bin, gave
less ro than 0.18 (14.6 kohm); the replica at L = 0.25 too raised VCM by
62 mV at tt (1.015 V against 0.953 V), which cuts the bypass switch's Vgs and
was not kept.
