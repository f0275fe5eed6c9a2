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

**Fix (not done; the ifamp and iffilt are other blocks).** Raise the ifamp's
input impedance at the IF (a larger RB with a smaller Cc keeps RB*Cc and the
3 us settling), or lower the held source impedance (the filter R), or carry
the loss in the IF gain budget. The chain row (conv.gain_db >= 30 dB) already
includes this loss. The row stays at the budget's +1 dB and is listed as
pending until one of these lands.
