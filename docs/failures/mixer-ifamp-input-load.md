# mixer: conversion gain into the real ifamp input below the +1 dB budget

**What failed.** Row `mixer_gain` of `signoff/mixer.toml` (bench
`benches/mixer.sp`, extracted mixer between schematic neighbours: lna with its
coils and iref in front, iffilt and both ifamp stages behind): the mixer and
filter gain, RF node to the held IF at 20 MHz, reads below 0 dB at every corner
against the budget's +1 dB (architecture, "Budgets that tie the blocks").
Run: `make gds && signoff run signoff/mixer.toml -j 2` (figures per corner in
docs/layout.md).

**Cause.** The budget and docs/mixer.md take the ifamp input as a capacitor
(a 200 fF stand-in, +1.52 dB at tt there). The real ifamp input is its 4 pF
coupling cap into RB = 40 kohm to VCM and the pair's gate: at 20 MHz, RB
through Cc is a resistive load on each held node, whose source is the held
RC, about 2 (R + Ron) = 8.5 kohm, since each side is driven half the time.
The divider 40k / (40k + 8.5k) alone costs about 1.7 dB, which takes the
held 4/pi (+2.1 dB) less the filter loss to about 0 dB.

**Fix.** The filter R went from 4 kohm to 1 kohm (cells/iffilt.spice), which
lowers the held source impedance to about 2 (R + Ron) = 2.5 kohm against the
ifamp's 40 kohm. Bench `mixer` with the extracted mixer, a dev configuration
that swapped the filter (signoff sim, 2026-12-22): +0.75 dB at tt with 2 kohm,
+1.08 dB with 1.5 kohm, and with 1 kohm +1.43 (tt), +1.34 (ss_cold), +1.15
(ss_hot), +1.32 dB (ff_hot) against -0.44 dB at tt with 4 kohm. The RF node's
amplitude moved by 0.15 dB at most, so the tank hardly feels the lower R.
R * C = 0.3 ns still exceeds half an LO period, so each side still holds.
Later the first ifamp's bias resistor went to 100 kohm for review D1
(docs/ifamp.md), which lightens the load again: +1.46 (ss_hot) to +1.73 dB
(tt) on the same bench. The figures of the kept circuit are those of
`signoff run signoff/mixer.toml` in the clean-clone CI run (README).
