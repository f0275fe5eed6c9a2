# ifamp: the second stage limits at 150 to 250 mV per side, not 60 to 100 mV

Seen: the back end keyed at -45 dBm levels: the swing per side at the
second ifamp's output is 121 to 271 mV (benches back and rx, schematic,
docs/ifamp.md), against the planned 60 to 100 mV. Not fixed; listed in
signoff/pending (ifamp-swing).

Cause: for a resistively loaded pair the gain is gm RL and the fully steered
swing per side is Id RL, so gain/swing = gm/Id <= 1/(n UT), about 20 here
near weak inversion. +13 dB a stage (gain 4.5) gives at least 0.22 V per
side at full steering; 60 to 100 mV per side allows +2 to +6 dB a stage.
The two asks cannot hold together in this topology.

Kept: the +13 dB, so that the second stage limits (or nearly) at every
corner. Consequences: a larger step at DET (the window is wide,
docs/cmp.md), a slower off edge since DET ramps down through a larger step
(78.5 ns at worst, ss_cold, bench rx, README's CI run), and more 40 MHz
ripple. A smaller swing would need a clamp at the second stage's output or
a lower-gain limiting stage, with the gain moved elsewhere.
