# Bench burst was not converged at 10 ps at the slow corners' sensitivity levels (review F7's check)

**Seen.** `make convergence`'s check on bench burst (signoff sim,
2026-12-23): at ss_hot's level (-62.2 dBm, THR raised 6.4 mV) the worst
edge read 88.64 ns at the 10 ps largest step and 85.63 ns at 5 ps, 3.0 ns
apart against the 2 ns stated beforehand; at ss_cold's (-62.9 dBm) 2.36 ns;
at tt's 0.40 ns and ff_hot's 1.61 ns. The rows wake_sens_ss_hot and
wake_sens_ss_cold are met either way (limit 200 ns), but their figures do
not stand as converged.

**Cause.** The chain's gain moves 0.13 dB between the two steps at ss_hot
(bench conv, within its own 0.2 dB). At the sensitivity level with the
threshold raised by the slicer's 3 sigma, DET crosses THR on a slow slope,
so that small gain error becomes a delay error of a few ns; at -45 and
-10 dBm (benches rx and strong) the same chain moves 0.2 ns at most.

**Fix (not made in issue 16).** Bench burst at a 5 ps largest step: at
ss_hot's level 5 and 2.5 ps agree within 0.91 ns (80.99 and 84.72 ns against
80.82 and 85.63 ns; signoff/notes/wurx-fine.toml). It adds about 70
CPU-minutes to CI's five burst runs; the check's result came after the
session's last CI run, so the change waits (signoff/pending
burst-sens-step).

**Fixed (issue 17).** benches/burst.sp at a 5 ps largest step with its own
`.option minbreak=1e-14`: at issue 17's levels (-65.9 dBm at tt, -65.2 dBm
at ss_hot) 5 and 2.5 ps agree within 0.27 ns (docs/convergence.md, "Issue
17's chain"); bench burst's five CI runs are 967k timepoints each for 536k.

**Since (2026-12-25).** The LO is now the pulse's own trapezoid without
breakpoints (benches/lo.inc). With it bench burst at the sensitivity levels
moves 0.20 and 0.72 ns (ss_cold, THR lowered and raised) and 0.27 and
1.26 ns (ss_hot) between 10 and 5 ps, within the 2 ns stated, so the bench
is back at the 10 ps step of the other RF benches (`signoff sim`,
`--samples 0`, lna and mixer extracted, 2026-12-25; docs/convergence.md, the
last section).
