# envdet: one RC pole after DET could not hold the ripple under h and the off edge under 200 ns

Seen: bench `back` (signoff/notes/wurx-notes.toml), schematic, 2026-12-23,
attempts at review E4 with one RC pole between the followers' node (DETA)
and the comparator (DET), THR without a resistor
(docs/failures/envdet-thr-kickback.md), CD cut so that CD + C2 stays
5.44 pF. Figures: ripple peak to peak at DET (ripple_mv) against h (h_mv)
at vif = 2 mV (a step of 30 to 39 mV, near the model's sensitivity), and
the off edge at vif = 0.84 V (-10 dBm), where the design before gave
125.9 ns (tt), 156.4 (ss_cold), 157.7 (ss_hot), 100.1 (ff_hot):

| R2, C2 | ripple / h, ff_hot | ripple / h, ss_hot | off edge 0.84 V, ss_hot | ss_cold | tt |
|---|---|---|---|---|---|
| 32 kohm, 0.8 pF | 4.61 / 6.59 mV | 2.76 / 5.86 | 217.8 ns | 209.0 | 172.6 |
| 23 kohm, 0.5 pF | 8.27 / 6.59 | 4.20 / 5.87 | 180.4 | - | - |
| 55 kohm, 0.3 pF | 5.56 / 6.59 (8.78 at vif 3 mV) | 2.78 / 5.87 | 192.1 | - | - |

Cause: the ripple at DETA is mostly the 40 MHz fundamental; one pole takes
it down by 1/(2 pi 40 MHz tau2) and adds about 2 tau2 to the off edge (the
lag tau2 times the ramp's slope, then the decay to Voff - h). The kit's RC
spread (R +-15 %, C +-11 %) puts the smallest tau2 at ff_hot, where the
ripple is largest, and the largest at ss_hot, where the off edge is
slowest: no tau2 keeps the ripple under h with margin at ff_hot and the
off edge under 200 ns at ss_hot and ss_cold.

Fix: a twin-T notch at the IF's second harmonic in place of the pole
(cells/envdet.spice, docs/envdet.md). At about the same off-edge delay as
the 55 kohm pole (195.0 ns at ss_hot, 0.84 V) it takes the ripple to 2.38 mV
at ff_hot and 1.99 mV at ss_hot at vif = 2 mV (0.36 and 0.34 of h).
