# Bench burst's time-out guard stopped three CI runs on a slower machine

**Seen.** The clean-clone `.ci/run` of 13d1836 (2026-12-24, 8 cores, empty
HOME, the lock beside it) ended SIGNOFF FAIL on signoff/wurx.toml, 41 of 47
rows: three of the five burst runs (ss_hot at vos 0.0064; tt at -65.9 dBm;
ss_cold at -65.6 dBm) had not finished when the bench's 60-minute guard
stopped them, so six rows had no value. The other two burst runs ended after
59 minutes, the nine rx runs after 61 to 70 minutes (guard 90), the four
strong runs after 27 to 29 minutes (guard 60). CI printed 165 min 7 s and
1141 core-minutes 33 s. The same benches had passed in the CI of 56d9dd1
(2026-12-24, another machine) with rx at about 24 CPU-minutes a run.

**Cause.** The guards were set from the wall times on the machine of
2026-12-23, with too little room for a slower one. On this machine one
ngspice thread is about twice as slow as there, and runs side by side slow
each other: the first 0.4 us of bench rx at tt (51k timepoints, 143k Newton
iterations, one thread) took 172 s of analysis time alone, 233 to 244 s with
four copies running at once and 272 to 304 s with eight (2026-12-24, copies
of the deck that `signoff sim signoff/wurx.toml rx --corner tt` writes,
its `.tran` stopped at 0.4 us, run by ngspice under that run's .spiceinit,
which sets `num_threads=1`; no make target runs them). Device loading is most of the difference: 110 s of the
172 s alone. Bench burst at 5 ps (967k timepoints) then needs about 59
minutes beside seven other runs.

**Fix.** The guards of the long benches in signoff/wurx.toml set from the
slowest wall times seen, with room: rx 150 minutes (was 90), burst 150 (was
60), strong 90 (was 60). They guard against a hung run and judge no figure.
In the clean-clone CI of 638952e on the same machine (2026-12-24, one to
six other ngspice runs beside it) the runs ended inside the new guards:
rx 68 to 72 minutes, burst 67 to 75, strong 28 to 31 (analysis time from
their logs); all three configurations SIGNOFF PASS. CI's cost on such a
machine is over the budget of 200 core-minutes and the 120 minutes of CI's
own time-out; that stays open in signoff/pending (ci-time).
