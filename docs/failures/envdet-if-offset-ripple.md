# envdet: the limiting stage's offset made a ripple at the IF fundamental

**Seen.** Review F1: bench `back` at vif = 2 mV (the step near the model's
sensitivity), ff_hot, 30 mismatch samples: the ripple at DET (the
comparator's input) was 0.55 h on average and 0.94 h at worst, where the
nominal part gives 0.36 h; ss_hot up to 0.68 h over 10. The short bench
`ripple` (benches/ripple.sp, the same back end from its operating point, one
burst at vif = 2 mV, the back bench's window) on the DC-coupled detector,
`signoff sim signoff/wurx.toml ripple --corner ss_hot,ff_hot --samples 30`,
schematic, 2026-12-23: ripple over h 0.551 mean, 0.937 worst at ff_hot (two
samples at 0.9 or more, ripple up to 6.11 mV against 2.3 mV nominal), 0.435
mean, 0.685 worst at ss_hot. The rx_offset rows could not see it: they put
the slicer's offset at THR as a DC source.

**Cause.** The followers' gates sat on the last (limiting) ifamp stage's
outputs, DC-coupled. That stage's output offset d (sigma about 6 to 9 mV,
the pair's and the loads' mismatch times its gain) puts the squarer's input
at d + a sin(wt): its output, U ln cosh((d + a sin)/U), has a term at the IF
fundamental, about d times a. The twin-T notch is tuned to 2 x IF (40 MHz)
and passes 20 MHz with about 2.3x loss, so this ripple reached DET and added
to the 40 MHz residue.

**Fix.** The followers' gates are AC-coupled from the IF outputs (Cc, 3.6 pF
MIM a side) and held at CMX, the IF common mode the replica uses: tied to it
by two small PMOS while READY is low (power-down and start-up), so Cc takes
up the stage's offset before READY, and through 0.6 Mohm of res_high_po
after (cells/envdet.spice). The squarer sees the IF with no offset but the
followers' own Vt mismatch (about 0.5 mV). Same bench and samples after the
fix (the draws of iref and the ifamp stages, ahead of envdet in the netlist,
are the same; those of envdet and cmp differ, since envdet has new devices):
ripple over h 0.421 mean, 0.497 worst at ff_hot, 0.387 mean, 0.453 worst at
ss_hot; at ss_cold 0.487 / 0.850 before, 0.396 / 0.506 after; the nominal
part 0.379, 0.369 and 0.358 (0.351, 0.331 and 0.320 before: the sink
current is 1.2 x higher, envdet-ac-coupling-creep.md). The row
`ripple_mismatch` of signoff/wurx.toml holds it (every one of 30 samples
under h at ss_cold, ss_hot and ff_hot).

The first AC coupling tried, a plain high pass to CMX, let a keyed strong
tone's post-burst tail charge Cc and slowed the off edge of a long train past
200 ns; what was done about it is in envdet-ac-coupling-creep.md.
