# ifamp: the second stage limits at 150 to 250 mV per side, not 60 to 100 mV

Seen: back end dev deck, keyed IF at -45 dBm levels, schematic, 2026-12-22:
swing per side at the second ifamp's output 188 mV (tt, 22 mV IF), 249 mV
(ss_cold), 146 mV (ss_hot, 15 mV IF), 199 mV (ff_hot, 35 mV IF). Not fixed.

Cause: for a resistively loaded pair the gain is gm RL and the fully steered
swing per side is Id RL, so gain/swing = gm/Id <= 1/(n UT), about 20 here
near weak inversion. +13 dB a stage (gain 4.5) gives at least 0.22 V per
side at full steering; 60 to 100 mV per side allows +2 to +6 dB a stage.
The two asks cannot hold together in this topology.

Kept: the +13 dB, so that the second stage limits (or nearly: 146 mV at
ss_hot against 230 mV full steering) at every corner. Consequences: a step
of 61 to 149 mV at DET (the window is wide, docs/cmp.md), an off edge of up
to 83 ns (ss_cold) since DET ramps down through a larger step, 24 to 38 mV
of ripple. A smaller swing would need a clamp at the second stage's output
or a lower-gain limiting stage, with the gain moved elsewhere.
