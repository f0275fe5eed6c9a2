# Convergence of the RF transients, and the cost of CI

Review F7 found the receiver's bench unconverged in its time step (bench
conv at tt: 60.06 dB at a 5 ps largest step, 59.98 dB at 10 ps, 65.03 dB at
15 ps and 65.72 dB at 20 ps), and review F6 found CI too dear for a 2-core
machine. This note holds the tolerances each test is judged by, stated
before the runs that judge it, the convergence table and the CPU cost table.

## Tolerances (stated before the runs)

A transient's figure stands only where halving its largest step moves it by
less than these, at tt and at one slow corner at least:

| figure | tolerance |
|---|---|
| conversion gain (conv.gain_db, mixer.gain_db, the model's chain and mixer runs) | 0.2 dB |
| flag delay, worst edge (edge_ns of rx, rx_offset and any bench that prints it) | 2 ns |
| FLAG edge counts (false_edges) | equal |
| READY after enable (ready_us) | 0.01 us |
| settling figures (settle_*_pct, if_settle_pct) | 0.05 percentage point |
| active power (power_mw) | 0.5 % |
| the model's agreement (model.gain_err_db) | 0.2 dB |

A faster setting or bench (another LO waveform of the same swing and edge
time, a solver option, a shorter bench for a row) stands only beside a
reference run that reproduces every figure of the rows it serves, old and
new, at every corner, within:

| figure | tolerance |
|---|---|
| conversion gain | 0.3 dB |
| flag delay, worst edge | 5 ns |
| FLAG edge counts | equal |
| READY after enable | 0.01 us |
| settling figures | 0.1 percentage point |
| active power | 1 % |
| trim figures (error, spans, untrimmed, drift) | 0.05 percentage point, and the same code |

The second set is wider for the flag delay and the gain because a different
LO waveform of the same swing and edge time is a different stimulus, not
the same one integrated better: the switches' conduction angle moves with
the edge's shape.

## What sets the step (exploration, committed chain of 2751f19)

Runs of copies of bench conv and bench rx at tt (lna and mixer extracted,
the other blocks schematic, the package of issue 11), 2026-12-23, each deck
as `signoff sim` writes it with only the step, the LO or an option changed.
These are the runs that chose the settings; the tables further down are
made on the final chain by `make convergence` and `make reference`.

| run (tt) | largest step | timepoints | CPU | figure |
|---|---|---|---|---|
| conv, pulse LO | 20 ps | 46.9k | 73 s | 65.79 dB |
| conv, pulse LO, trtol = 1 | 20 ps | 85.9k | 120 s | 61.62 dB |
| conv, pulse LO (as committed) | 10 ps | 51.0k | 81 s | 60.05 dB |
| conv, pulse LO, gear | 10 ps | 58.6k | 89 s | 66.29 dB |
| conv, LO without corners (tanh, not taken) | 20 ps | 29.4k | 51 s | +9.6 dB on the IF against 5 ps |
| conv, LO without corners | 15 ps | 28.0k | 53 s | -3.8 dB |
| conv, LO without corners | 12.5 ps | 32.0k | 57 s | +0.27 dB |
| conv, LO without corners | 10 ps | 40.0k | 65 s (KLU) | 60.05 dB (-0.04 dB) |
| conv, LO without corners | 5 ps | 80.0k | 142 s | reference |
| rx, pulse LO | 10 ps | 790k | 1329 s | worst edge 118.74 ns |
| rx, pulse LO | 5 ps | 1428k | 2087 s | 118.86 ns |
| rx, LO without corners, KLU | 20 ps | 445k | 631 s | a FLAG pulse at READY's release (2.59 us), worst edge 127.32 ns |
| rx, LO without corners, KLU | 10 ps | 620k | 861 s | 115.96 ns |
| rx, LO without corners, KLU | 5 ps | 1240k | 1451 s | 116.05 ns |

Where the error comes from: the mixer's switches draw the LO's even
harmonics from the LNA's tank (at its output 2.09 mV at 4.9 GHz, 0.77 mV at
9.8 GHz, 0.13 mV at 24.5 GHz, against 0.69 mV of the wanted tone; conv at
5 ps). At 20 ps the LNA's output at 2.43 GHz and the mixer's output at
20 MHz both come out wrong (the mixer's conversion 2.7 times the 4/pi a
passive mixer can give): the step aliases the switching harmonics into the
band. No step over 10 ps held the gain within 0.2 dB with either LO, and
gear, which damps, was further off. A step that adapts (two isolated 1 fF
capacitors driven by keyed 10 GHz quadrature sines, whose truncation error
holds the step under about 10 ps while the tone is on) gave +2.9 dB at an
average of 9.3 ps: the error follows the largest steps, so only a fixed
largest step serves. The step stays 10 ps in every RF transient.

Settings taken and tried, each against the runs above:
- KLU (`.option klu` in every RF deck): conv's figures equal to the fourth
  digit with either solver; the factorisation 17 % of rx's time with KLU.
- The pulse LO stayed in issue 16 (benches/lo.inc, one LO for every RF bench, both
  switches on at the operating point). An LO without corners,
  vdd/2*(1 +- tanh(2.86 sin(wt))), was tried: 620k timepoints for rx against
  790k, converged at 10 ps (the table above), but against the pulse on the
  chain of issue 16 at the four corners (rx, `signoff sim`, 2026-12-23) its
  worst flag delay came 4.6 ns (tt), 0.2 ns (ss_cold), 1.1 ns (ss_hot) and
  5.5 ns (ff_hot: 89.5 against 95.0 ns) short, over the 5 ns stated above at
  ff_hot; conv within 0.12 dB and mixer within 0.05 dB. Its 10-90 % edge is
  51 ps where the pulse's (50 ps from rail to rail) is 40 ps; with the
  pulse's 40 ps (tanh(3.62 sin(wt))) conv moved 0.24 dB between 10 and 5 ps
  at tt, over the 0.2 dB stated, so that LO would need a finer step than the
  pulse. Not taken. The pulse itself gave way on 2026-12-25 to its own
  trapezoid written without breakpoints (the last section of this note).
- ngspice's bypass (`.option bypass=1`, a device's evaluation skipped
  where its terminal voltages have not moved) on the first 0.4 us of bench
  rx at tt (a copy of the deck `signoff sim` writes, 2026-12-24, the pulse
  LO): device load time 128 s against 155 s (-18 %), analysis time 203 s
  against 233 s (-13 %), for 144.9k Newton iterations against 142.9k. Its
  figures were not compared with the default's, and it was not pursued.
- reltol 2e-3 was tried and dropped: 2.88 Newton iterations a point became
  2.81 (115k against 112k in conv), too little to pay for a looser tolerance.
- The trim bench reads the other temperatures at the code found alone (18
  operating points a part instead of 48, the same analyses): the 150 values
  of the trim rows at ff_hot (30 parts) equal to the last digit with the
  bench before it (`signoff sim`, 2026-12-23). Each operating point there
  falls to ngspice's true gmin stepping after the direct Newton iteration and
  the dynamic gmin stepping fail; skipping those two (.option noopiter
  gminsteps=10) halved the time again but moved trim_span_up by 0.08
  percentage point at ff_hot (vdd 1.62 V, sample 2), over the 0.05 stated
  above, so it was not taken: its answer differs from the default's within
  ngspice's own reltol, which is larger than that tolerance.
- The project's own rx-length rows (the -10 dBm rows, the slicer-offset rows
  at -45 dBm and at each corner's sensitivity level) moved to two short
  benches from the enabled operating point (benches/strong.sp, three bursts
  at -10 dBm, 2.4 us; benches/burst.sp, three bursts with THR lowered by the
  slicer's 3 sigma and three with it raised, 4.2 us), in place of 14 runs of
  6.2 us from power-down; their start-up before any tone is rx's. Against
  the rx-length runs: the reference table below.
- Bench mixer's window at 0.2 to 0.4 us (the LO starts with both switches
  on): 0.4 us in place of 1.2 us; against the old bench: the reference table.

## Convergence table (the final chain)

The chain of issue 16 (package with skin-effect bonds, the tank's damped
return, the AC-coupled detector, the NMOS fast-settle switches; lna and mixer
extracted, the other blocks schematic; LO benches/lo.inc, then the pulse). Each figure from
`signoff sim` of the bench at its committed largest step (10 ps) and at half
of it (`--at tmax=5p`), `--samples 0`, one run a corner and step, the runs
of `make convergence` made one by one, 2026-12-23. Tolerances as stated
above. Every figure the bench's rows read is in the table.

| bench (rows) | figure | tt 10 ps | tt 5 ps | ss_hot 10 ps | ss_hot 5 ps | tolerance | within |
|---|---|---|---|---|---|---|---|
| conv (conv_gain) | gain_db | 60.892 | 60.920 | 59.138 | 59.272 | 0.2 dB | yes (0.03, 0.13) |
| mixer, signoff/mixer.toml (mixer_gain) | gain_db | 1.954 | 1.940 | 1.770 | 1.774 | 0.2 dB | yes (0.01, 0.004) |
| model, chain run | chain_gain_db | 60.896 | 60.921 | 59.138 | 59.272 | 0.2 dB | yes |
| model, mixer run | mixer_gain_db | 1.497 | 1.494 | 1.435 | 1.441 | 0.2 dB | yes |
| model (model_gain) | gain_err_db | 0.799 | 0.827 | 0.435 | 0.561 | 0.2 dB | yes (0.03, 0.13) |
| model (sensitivity) | sensitivity_dbm | -64.6 | -64.6 | -63.2 | -63.2 | 0.2 dB | yes |
| strong (wake_strong) | edge_ns | 119.63 | 119.39 | 161.48 | 161.27 | 2 ns | yes (0.24, 0.21) |
| strong (quiet_strong) | false_edges | 0 | 0 | 0 | 0 | equal | yes |
| strong | ready_v, voff_mv | 1.000, 17.19 | 1.000, 17.19 | 1.000, 19.63 | 1.000, 19.63 | - | equal |
| rx (wake, wake_typical) | edge_ns | 111.98 | 112.13 | 132.64 | 132.77 | 2 ns | yes (0.15, 0.13) |
| rx (quiet, quiet_typical) | false_edges | 0 | 0 | 0 | 0 | equal | yes |
| rx (ready) | ready_us | 2.4605 | 2.4605 | 2.8673 | 2.8673 | 0.01 us | yes |
| rx (settle_lna) | settle_lna_pct | 0.0233 | 0.0246 | 0.0939 | 0.0991 | 0.05 pp | yes |
| rx (settle_ifcm) | settle_ifcm_pct | 0.0138 | 0.0151 | 0.0341 | 0.0386 | 0.05 pp | yes |
| rx (settle_det) | settle_det_pct | 0.0013 | 0.0016 | 0.0197 | 0.0208 | 0.05 pp | yes |
| rx (active_power) | power_mw | 5.1726 | 5.1724 | 4.7624 | 4.7624 | 0.5 % | yes |
| burst at the sensitivity + 1 dB, +-6.4 mV (wake_sens_*, quiet_sens_*) | edge_lo_ns (THR lowered) | 70.83 | 71.08 | 80.23 | 80.82 | 2 ns | yes (0.26, 0.58) |
| burst, the same | edge_hi_ns (THR raised) | 58.26 | 57.86 | 88.64 | 85.63 | 2 ns | **no at ss_hot (3.01 ns)**; yes at tt (0.40) |
| burst, the same | false_edges | 0 | 0 | 0 | 0 | equal | yes |
| burst, the same | ready_v, voff_mv | 1.000, 17.19 | 1.000, 17.19 | 1.000, 19.63 | 1.000, 19.63 | - | equal |

Bench burst at ss_hot's sensitivity level (-62.2 dBm) with THR raised by
the slicer's 3 sigma is not converged at 10 ps: its worst edge, an on edge
of the raised half, moves 3.0 ns (88.64 to 85.63 ns) when the step is
halved, over the 2 ns stated. The chain's gain there moves 0.13 dB (bench
conv, within its 0.2 dB), but at that level DET crosses the raised
threshold on a slow slope, so a small gain error becomes a larger delay
error. The figure of row wake_sens_ss_hot (88.6 ns, limit 200 ns) does not
stand until the bench runs at a step that passes (pending
burst-sens-step); burst at tt's level, bench rx at -45 dBm and bench strong
at -10 dBm are within their tolerances. Burst at -45 dBm was not run at
5 ps. The other two corners at their levels, run after the table's (10 ps
from the CI-length runs above, 5 ps through signoff/notes/wurx-fine.toml,
`signoff sim`, 2026-12-23):

| corner, level | edge_lo_ns 10 / 5 ps | edge_hi_ns 10 / 5 ps | false_edges | within 2 ns |
|---|---|---|---|---|
| ss_cold, -62.9 dBm | 91.68 / 92.26 | 89.22 / 86.86 | 0 / 0 | **no (2.36 ns, raised half)** |
| ff_hot, -63.1 dBm | 58.56 / 56.88 | 47.95 / 49.56 | 0 / 0 | yes (1.68, 1.61) |

So at both slow corners the raised half's on edge at the sensitivity level
is not converged at 10 ps (pending burst-sens-step then; fixed in issue 17, below). At 5 ps it is, at
ss_hot: halved again to 2.5 ps (signoff/notes/wurx-fine.toml, 2026-12-23,
39 CPU-minutes) the edges read 80.99 and 84.72 ns against 80.82 and 85.63 ns
at 5 ps, 0.17 and 0.91 ns apart, and no false edge. Bench burst at a 5 ps
largest step is the fix; it was not made in issue 16 (it would add some 70
CPU-minutes to CI's five burst runs, and no CI run was left in the session
to show it).

The 5 ps runs of rx and burst were first made on wurx.toml as it stands:
each stopped at 3.8151 us with ngspice's "timestep too small" (6.25e-24 s,
at the RFIN bond's inner node xdut.xpkg.rf_m), rx at tt and at ss_hot, burst
at tt and at ss_hot, with KLU and with ngspice's default solver alike (rx at
tt); that instant is 9347 LO periods from the start in both benches, whose
other events differ, and the LO alone with capacitive loads runs through it
at 5 ps. Run again with `.option minbreak=1e-14` (breakpoints closer than
10 fs, 1/5000 of the LO's 50 ps edge, taken as one), they ran to their end;
that is the 5 ps column above. The option moves nothing at the committed
step: bench rx at tt at 10 ps with it gave the same figures to every
printed digit (edge_ns 111.98, settle_lna_pct 0.023292, power_mw 5.1726;
`signoff sim`, 2026-12-23), and so did bench burst at ss_hot's sensitivity
level (edge_lo_ns 80.233, edge_hi_ns 88.639, voff_mv 19.633). So make convergence runs its 5 ps points through
signoff/notes/wurx-fine.toml (wurx.toml with that option) and its 10 ps
points through wurx.toml; CI's decks do not carry it. The runs above put the
option in copies of benches/rx_body.inc and burst_body.inc; the
configuration file gives the same deck line (checked on bench conv at 5 ps,
60.920 dB both ways).

The model's transistor runs (its LNA AC and .noise, the IF deck's AC and
.noise) are not transients and do not depend on the step; its sensitivity
moves with the chain's gain only.

## Issue 17's chain: the benches it changed, at their steps

Issue 17 changed the chain ahead of the detector (review F4: the LNA's
coils, the spirals' strapped track, the trim unit, the middle IF pair at
L = 0.25) and moved the sensitivity rows' levels (signoff/wurx.toml:
-65.9 / -65.6 / -65.2 / -64.8 dBm at tt / ss_cold / ss_hot / ff_hot), and
bench burst now runs at a 5 ps largest step (the check above failed it at
10 ps; docs/failures/burst-sens-step.md). The step check on this chain, the
tolerances stated above, `signoff sim`, `--samples 0`, lna and mixer
extracted, 2026-12-24 (the halved step through signoff/notes/wurx-fine.toml):

| bench (rows) | figure | tt, step / half | ss_hot, step / half | tolerance | within |
|---|---|---|---|---|---|
| strong (wake_strong), 10 / 5 ps | edge_ns | 137.80 / 137.51 | 182.59 / 182.45 | 2 ns | yes (0.29, 0.14) |
| strong (quiet_strong) | false_edges | 0 / 0 | 0 / 0 | equal | yes |
| burst at the sensitivity + 1 dB, +-6.4 mV (wake_sens_*, quiet_sens_*), 5 / 2.5 ps | edge_lo_ns (THR lowered) | 71.20 / 71.22 | 83.51 / 83.60 | 2 ns | yes (0.02, 0.09) |
| burst, the same | edge_hi_ns (THR raised) | 57.71 / 57.56 | 87.50 / 87.23 | 2 ns | yes (0.16, 0.27) |
| burst, the same | false_edges | 0 / 0 | 0 / 0 | equal | yes |

The 5 ps burst figures are the clean-clone CI run's (56d9dd1, at -65.9 dBm
at tt and -65.2 dBm at ss_hot); the 2.5 ps `--out
build/convergence/burst_tt-2.5p` and `burst_ss_hot-2.5p` (run with
signoff/notes/wurx-fine.toml's patience, 2026-12-24). At 5 ps bench burst is
converged at both corners' sensitivity levels, which the 10 ps step was not
(issue 16's levels, above); row wake_offset (-45 dBm, ss_hot) at 5 ps read
149.81 ns on issue 16's chain against 149.69 ns at 10 ps (`signoff sim`,
2026-12-24).
The 10 ps strong figures are `--out build/runs/f/strong` (tt) and a scratch
worktree holding the same tree (ss_hot); the 5 ps `--out
build/convergence/strong-5p`. Bench conv at tt on the LNA's retune alone
(before the IF pair and the strapped track): 62.77 dB at 10 ps, 62.79 dB at
5 ps (docs/lna.md). Not rerun at half the step on this chain: rx, conv at
ss_hot, the model's chain and mixer runs; nor the reference table below
(the short benches against rx-length runs), which is issue 16's chain.

## Reference table: the short benches against rx-length runs

The project's own rows on the bursts moved from 6.2 us runs from power-down
(bench rx at -10 dBm, bench rx_offset with a DC offset at THR) to the short
benches strong (2.4 us) and burst (4.2 us, the offset in each direction in
one run), both from the enabled operating point. Each figure those rows read,
old bench against new, at every corner and level the rows use, 10 ps largest
step, `signoff sim` with `--samples 0`, one run a corner, the runs of `make
reference` made one by one, 2026-12-23 (rx and rx_offset through
signoff/notes/wurx-notes.toml). The tolerances are the second set above
(flag delay 5 ns, edge counts equal).

Rows wake_strong and quiet_strong, -10 dBm (bench rx at pin_dbm = -10
against bench strong):

| corner | rx edge_ns | strong edge_ns | difference | rx false_edges | strong false_edges | within |
|---|---|---|---|---|---|---|
| tt | 119.62 | 119.63 | 0.01 ns | 0 | 0 | yes |
| ss_cold | 159.47 | 159.61 | 0.14 ns | 0 | 0 | yes |
| ss_hot | 161.38 | 161.48 | 0.10 ns | 0 | 0 | yes |
| ff_hot | 114.34 | 114.41 | 0.07 ns | 0 | 0 | yes |

Rows wake_offset and quiet_offset (ss_hot, -45 dBm) and wake_sens_* and
quiet_sens_* (each corner's model sensitivity plus 1 dB: tt -63.6, ss_cold
-62.9, ss_hot -62.2, ff_hot -63.1 dBm), the offset 6.4 mV: bench rx_offset at
vos = -6.4 mV (THR lowered) and +6.4 mV (raised), two runs, against bench
burst's two halves (edge_lo_ns: bursts 1 to 3, THR lowered; edge_hi_ns:
bursts 4 to 6, raised), one run:

| corner, level | rx_offset -6.4 mV | burst, lowered | rx_offset +6.4 mV | burst, raised | largest difference | false edges, rx_offset / burst | within |
|---|---|---|---|---|---|---|---|
| ss_hot, -45 dBm | 149.67 | 149.69 | 122.07 | 121.43 | 0.64 ns | 0, 0 / 0 | yes |
| tt, -63.6 dBm | 70.82 | 70.83 | 58.22 | 58.26 | 0.04 ns | 0, 0 / 0 | yes |
| ss_cold, -62.9 dBm | 91.56 | 91.68 | 89.56 | 89.22 | 0.34 ns | 0, 0 / 0 | yes |
| ss_hot, -62.2 dBm | 80.23 | 80.23 | 88.30 | 88.64 | 0.34 ns | 0, 0 / 0 | yes |
| ff_hot, -63.1 dBm | 58.66 | 58.56 | 47.91 | 47.95 | 0.10 ns | 0, 0 / 0 | yes |

The slicer's margin at rest (voff_mv, THR over DET before the first burst) is
the same on both benches within 0.06 mV at every corner (strong 17.19,
14.45, 19.63, 19.94 mV against rx's 17.15, 14.46, 19.62, 19.88 mV at tt,
ss_cold, ss_hot, ff_hot): the short benches start from the operating point
that rx reaches by 3.6 us. READY and the start-up edges stay rx's (rows
ready, quiet, quiet_typical, quiet_mismatch), from power-down.

Bench mixer's window (0.2 to 0.4 us in place of 1.0 to 1.2 us, 10 ps): old
against new, mixer_gain 1.894 / 1.954 dB (tt), 2.104 / 1.924 (ss_cold),
1.735 / 1.770 (ss_hot), 1.788 / 1.867 (ff_hot), within the 0.3 dB stated
(`signoff sim signoff/mixer.toml mixer`, 2026-12-23).

## CI cost table

The clean-clone run of `.ci/run` on 2a82215 (2026-12-23, empty HOME, the lock
beside it; three configurations SIGNOFF PASS) printed 84 min 14 s and 411
core-minutes 55 s of CPU, with two to six other ngspice runs (the 5 ps runs
above) sharing the 8 cores throughout; the project's CI of the stop before
(927006d, the same benches but for the fault patch's context) printed 53 min
13 s and 383 core-minutes 52 s. The RF runs' costs, from each run's
`.option acct` and `rusage all` lines in that run's logs (`python3 -m
wurx.costs build/signoff/wurx`); ngspice's analysis time is elapsed time,
so on the shared machine it runs over the CPU time; the CPU a run is from
`/usr/bin/time` on the same bench at tt and ss_hot (`signoff sim`, 10 ps,
2026-12-23, 8 to 14 runs on the 8 cores):

| bench | runs in CI | timepoints a run | rejected | Newton iterations a point | device load share | analysis time, summed (elapsed) | CPU a run | CPU in CI |
|---|---|---|---|---|---|---|---|---|
| rx (locked rows) | 9 | 790k | 0.0 % | 2.74 | 66 % | 391.5 min | 23.5 to 23.8 min | about 214 min |
| burst (own rows) | 5 | 536k | 0.1 % | 2.73 | 66 % | 98.0 min | 16.3 to 18.3 min | about 85 min |
| strong (own rows) | 4 | 307k | 0.1 % | 2.87 | 66 % | 51.1 min | 9.3 to 10.5 min | about 39 min |
| model (chain and mixer runs) | 8 | 51k | 0.0 % | 2.67 | 68 % | 14.0 min | 3.8 to 4.1 min a corner, its other decks included | about 16 min |
| conv | 4 | 51k | 0.0 % | 2.72 | 66 % | 7.9 min | 1.5 to 1.6 min | about 6 min |

Issue 17's clean-clone run of `.ci/run` on 56d9dd1 (2026-12-24, empty HOME,
the lock beside it; three configurations SIGNOFF PASS) printed 92 min 22 s
and 444 core-minutes 24 s, with four to six other ngspice runs (the step
checks above and bench noise) sharing the machine throughout. Its RF runs
(`python3 -m wurx.costs` on that run's build/signoff/wurx; analysis time
elapsed, on the shared machine):

| bench | runs in CI | timepoints a run | rejected | Newton iterations a point | device load share | analysis time, summed (elapsed) |
|---|---|---|---|---|---|---|
| rx (locked rows) | 9 | 790k | 0.0 % | 2.74 | 66 % | 357.0 min |
| burst (own rows, 5 ps since issue 17) | 5 | 967k | 0.0 % | 2.46 | 66 % | 153.4 min |
| strong (own rows) | 4 | 306k | 0.0 % | 2.87 | 67 % | 55.8 min |
| model (chain and mixer runs) | 8 | 51k | 0.0 % | 2.66 | 68 % | 15.8 min |
| conv | 4 | 51k | 0.0 % | 2.70 | 66 % | 10.0 min |

Bench burst at 5 ps is 967k timepoints a run against 536k at 10 ps, about
22 CPU-minutes a run alone against 13.3 (signoff sim, 2026-12-23): some 45
CPU-minutes more in CI.

The rest of CI (pytest, GDS and extraction, lna.toml and mixer.toml with
their mixer and LNA benches, the trim bench's 90 parts, the mismatch rows
ripple, if_settle_mismatch and if_switch_on_mismatch, the block benches and
the five faults) is the remaining 50 or so core-minutes. Bench rx alone, the
specification's nine runs of 6.2 us from power-down (architecture R7) at the
10 ps step that convergence needs, is about 214 CPU-minutes, over the budget
of 200 before any other row: the budget is out of reach with that bench at a
converged step (pending ci-time, with the attempts). The CPU a run grows with
the machine's load: bench burst at ss_hot took 13.3 CPU-minutes with three
other runs on the 8 cores against 16.3 with 8 to 14 (`/usr/bin/time`,
2026-12-23), so on a machine of its own CI would print less than 411, but
not under 200 with rx's nine runs. What the work above
cut: the 14 rx-length runs of the project's own rows (about 336 CPU-minutes
at 24 a run) became 9 short runs (about 124), and the trim bench 18
operating points a part in place of 48.

The clean-clone run of `.ci/run` on 638952e (2026-12-24, empty HOME, the
lock beside it; the guards of rx, burst and strong raised, nothing else
changed from 56d9dd1's benches; three configurations SIGNOFF PASS, wurx 47
of 47 rows and 5 of 5 faults) printed 177 min 8 s and 1099 core-minutes
21 s, on an 8-core machine with one to six other ngspice runs (the LO
runs below) beside it. One ngspice thread there is about half as fast as
on the machine of the runs above (docs/failures/ci-guard-slow-machine.md).
The run of 13d1836 on the same machine with nothing beside it printed
165 min 7 s and 1141 core-minutes 33 s, with three burst runs stopped by
their 60-minute guard. 638952e's RF runs (`python3 -m wurx.costs`; analysis
time elapsed):

| bench | runs in CI | timepoints a run | rejected | Newton iterations a point | device load share | analysis time, summed (elapsed) | longest run |
|---|---|---|---|---|---|---|---|
| rx (locked rows) | 9 | 790k | 0.0 % | 2.74 | 68 % | 629.5 min | 72 min |
| burst (own rows, 5 ps) | 5 | 967k | 0.0 % | 2.46 | 67 % | 353.8 min | 75 min |
| strong (own rows) | 4 | 306k | 0.0 % | 2.87 | 69 % | 117.5 min | 31 min |
| model (chain and mixer runs) | 8 | 51k | 0.0 % | 2.66 | 69 % | 26.6 min | - |
| conv | 4 | 51k | 0.0 % | 2.70 | 68 % | 15.8 min | - |

On such a machine CI is over its own 120-minute time-out as well as over the
budget (pending ci-time).

The clean-clone run of `.ci/run` on 42cf3da (2026-12-25, empty HOME, the
lock beside it, the same 8-core machine; the trapezoid LO in every RF bench
but mixer and bench burst at 10 ps, the last section; 125 tests passed,
lna, mixer and wurx SIGNOFF PASS, wurx 47 of 47 rows and 5 of 5 faults)
printed 141 min 35 s and 948 core-minutes 39 s, with up to six other
ngspice runs (the step checks of the last section) beside it in its first
hour and one until its 90th minute. Its RF runs (`python3 -m
wurx.costs`; analysis time elapsed):

| bench | runs in CI | timepoints a run | rejected | Newton iterations a point | device load share | analysis time, summed (elapsed) |
|---|---|---|---|---|---|---|
| rx (locked rows) | 9 | 621k | 0.1 % | 2.96 | 69 % | 648.3 min |
| burst (own rows, 10 ps) | 5 | 420k | 0.0 % | 2.98 | 69 % | 163.0 min |
| strong (own rows) | 4 | 240k | 0.0 % | 3.06 | 70 % | 98.0 min |
| model (chain and mixer runs) | 8 | 40k | 0.0 % | 2.95 | 71 % | 29.2 min |
| conv | 4 | 40k | 0.0 % | 2.96 | 69 % | 17.6 min |

Bench rx's nine runs took as long as with the pulse (648 against 630
minutes summed, elapsed): with six to ten runs on the 8 cores through its
first hour each rx run had less of a core, so the 15 % fewer Newton
iterations do not show there; CI as a whole printed 151 core-minutes less,
most of it bench burst's (163 against 354 minutes).

Against the pulse (the CI run of 638952e), every figure of the rows the LO
serves, at every corner and mismatch sample (values.csv of both runs; the
second set of tolerances above: 5 ns, equal counts, 0.01 us, 0.1 pp, 1 %,
0.3 dB): flag delays within 0.10 ns on rx (corners and the five samples),
strong and burst at -45 dBm, and within 1.22 ns on burst at the
sensitivity levels (ss_hot 88.71 against 87.50 ns at the pulse's 5 ps);
false edges 0 everywhere; READY within 0.00001 us; settling within
0.025 pp (settle_ifcm at ss_hot, 0.040 against 0.064 %); power 0.0002 %;
conv_gain within 0.09 dB at tt, ss_cold and ss_hot; model sensitivity
within 0.1 dB. Not within: **ff_hot's conversion gain, 65.374 against
64.988 dB (+0.39 dB, over the 0.3 dB stated), and with it model_gain at
ff_hot, 1.005 against 0.628 dB (limit 1.5)**. The halved-step check was run
at tt and ss_hot only, so whether the trapezoid or the pulse is the
converged one at ff_hot is not known; pending lo-trap-ff-hot.

## A breakpoint-free LO of the same trapezoid (taken; burst back at 10 ps)

Review F6 names a breakpoint-free LO of the same edge time as one way to cut
the transient's cost. The LO without corners tried in issue 16 (tanh) was
another waveform. This one, benches/lo.inc since 2026-12-25, is the pulse
pair's own trapezoid (0 to vdd, 50 ps edges, LON falling at t = 0, LOP held
high until half a period) written as B sources of `time`, so ngspice sets no
breakpoint at its corners. Into 1 kohm, sampled every 0.5 ps over 3 ns, it
differs from the pulse pair by under 1e-14 V (benches/lo_trap_check.sp,
the first step of `make convergence`). The tolerances are the ones stated
at the top of this note: for the halved step 0.2 dB and 2 ns; for another
LO waveform against the pulse, 0.3 dB and 5 ns.

The first trial (2026-12-24): the decks that `signoff sim` wrote with the
pulse, with only the `lo` subcircuit swapped for the trapezoid, one ngspice
thread each, under signoff's .spiceinit, beside the CI run of 638952e and
each other (11 to 14 runs on the 8 cores); a make target (since retired)
made the conv rows, and the rx rows are hand copies of the same decks made
the same way. The pulse's figures are from that CI run's logs (conv and rx
at 10 ps).

| bench, corner | figure | pulse, 10 ps | trapezoid, 10 ps | trapezoid, 5 ps | within |
|---|---|---|---|---|---|
| conv, tt | gain_db | 63.624 | 63.535 | 63.648 | yes: 0.09 dB from the pulse, 0.11 dB on halving |
| conv, ss_hot | gain_db | 62.426 | 62.465 | 62.564 | yes: 0.04 dB, 0.10 dB |
| conv, tt and ss_hot | timepoints | 50,965 | 40,012 and 40,008 | 80,007 | - |

| bench rx, tt, 10 ps | pulse | trapezoid | difference |
|---|---|---|---|
| edge_ns | 109.431 | 109.344 | 0.09 ns |
| false_edges | 0 | 0 | equal |
| ready_us | 2.46054 | 2.46055 | 0.00001 us |
| settle_lna / ifcm / det, % | 0.02261 / 0.01375 / 0.00148 | 0.02261 / 0.01425 / 0.00148 | 0.0005 pp at most |
| power_mw | 5.30835 | 5.30834 | 0.0002 % |
| timepoints | 789,984 | 620,464 | -21.5 % |
| Newton iterations | 2,165,877 (2.74 a point) | 1,847,892 (2.98 a point) | -14.7 % |
| analysis time (elapsed, beside other runs) | 4210 s | 3583 s | -14.9 % |

| bench rx, ss_hot, 10 ps | pulse | trapezoid | difference |
|---|---|---|---|
| edge_ns | 139.542 | 139.550 | 0.01 ns |
| false_edges | 0 | 0 | equal |
| ready_us | 2.86734 | 2.86734 | 0 |
| settle_lna / ifcm / det, % | 0.09586 / 0.06440 / 0.01999 | 0.09586 / 0.03993 / 0.01996 | 0.025 pp at most (ifcm) |
| power_mw | 4.89875 | 4.89870 | 0.001 % |
| timepoints | 790,093 | 620,674 | -21.4 % |
| Newton iterations | 2,118,950 | 1,800,382 | -15.0 % |

(A first trapezoid run at ss_hot was made from the tt deck with only its
header swapped; `signoff sim` also closes each deck with `.param vdd=`,
which that deck kept at 1.8 V, so that run is void and is not in the
table.)

The timepoints fall by a fifth, but the Newton iterations, which set the
device loading, by only a seventh: the small steps that follow each
breakpoint converge in fewer iterations than the 10 ps steps that replace
them. On bench rx's nine runs that is about 15 % of their CPU, some 85
core-minutes of the 1141 that CI printed on 13d1836's run; on every RF
bench together about a tenth of CI, so it does not bring CI inside the
budget of 200 core-minutes or inside 120 minutes on this machine.

### Taken (2026-12-25): the halved step with the trapezoid

The halved-step check of every RF bench with the trapezoid as benches/lo.inc,
the tolerances stated at the top, `signoff sim` with `--samples 0`, one run
a corner and step (10 ps through signoff/wurx.toml, 5 ps through
signoff/notes/wurx-fine.toml; the runs `make convergence` makes, started
one by one), lna and mixer extracted, 2026-12-25, 8 to 12 runs on the 8
cores. Bench rx's 10 ps column is the clean-clone CI run's (below).

| bench (rows) | figure | tt 10 / 5 ps | ss_hot 10 / 5 ps | tolerance | within |
|---|---|---|---|---|---|
| conv (conv_gain) | gain_db | 63.535 / 63.648 | 62.465 / 62.564 | 0.2 dB | yes (0.11, 0.10) |
| model, chain run | chain_gain_db | 63.539 / 63.648 | 62.465 / 62.564 | 0.2 dB | yes |
| model, mixer run | mixer_gain_db | 1.465 / 1.482 | 1.414 / 1.430 | 0.2 dB | yes |
| model (model_gain) | gain_err_db | 0.585 / 0.676 | 0.427 / 0.510 | 0.2 dB | yes (0.09, 0.08) |
| model (sensitivity) | sensitivity_dbm | -66.9 / -66.9 | -66.1 / -66.2 | 0.2 dB | yes |
| strong (wake_strong) | edge_ns | 137.87 / 137.52 | 182.64 / 182.44 | 2 ns | yes (0.35, 0.20) |
| strong (quiet_strong) | false_edges | 0 / 0 | 0 / 0 | equal | yes |
| burst at the sensitivity + 1 dB, +-6.4 mV (wake_sens_*) | edge_lo_ns (bursts 1 to 3) | 70.66 / 71.18 | 83.25 / 83.52 | 2 ns | yes (0.52, 0.27) |
| burst, the same | edge_hi_ns (bursts 4 to 6) | 59.02 / 57.69 | 88.71 / 87.45 | 2 ns | yes (1.33, 1.26) |
| burst, the same (quiet_sens_*) | false_edges | 0 / 0 | 0 / 0 | equal | yes |
| rx (wake, wake_typical) | edge_ns | 109.34 / 109.47 | 139.55 / 139.51 | 2 ns | yes (0.13, 0.04) |
| rx (quiet, quiet_typical) | false_edges | 0 / 0 | 0 / 0 | equal | yes |
| rx (ready) | ready_us | 2.4606 / 2.4606 | 2.8673 / 2.8673 | 0.01 us | yes |
| rx (settle_lna) | settle_lna_pct | 0.0226 / 0.0233 | 0.0959 / 0.0964 | 0.05 pp | yes |
| rx (settle_ifcm) | settle_ifcm_pct | 0.0143 / 0.0148 | 0.0399 / 0.0339 | 0.05 pp | yes (0.0005, 0.006) |
| rx (settle_det) | settle_det_pct | 0.0015 / 0.0016 | 0.0200 / 0.0201 | 0.05 pp | yes |
| rx (active_power) | power_mw | 5.3083 / 5.3080 | 4.8987 / 4.8986 | 0.5 % | yes |
| mixer, signoff/mixer.toml, with the trapezoid (not taken) | gain_db | 2.317 / 1.898 | 3.009 / 1.740 | 0.2 dB | **no (0.42, 1.27)** |
| mixer, with lo_pulse.inc (as committed) | gain_db | 1.892 / 1.895 | 1.745 / 1.750 | 0.2 dB | yes (0.003, 0.005) |

Bench burst at ss_cold's level (the other corner that failed at 10 ps with
the pulse): edge_lo_ns 95.33 / 95.53 and edge_hi_ns 87.68 / 86.96 ns at 10 /
5 ps, false edges 0 / 0, within 2 ns (0.20, 0.72). With the trapezoid every
burst edge at the three corners' levels moves at most 1.33 ns when the step
is halved, where the pulse's moved 3.0 ns at ss_hot; so bench burst is back
at 10 ps (benches/burst.sp), 420k timepoints and 1.23 to 1.27 million
Newton iterations a run against the pulse's 967k and about 2.4 million at
5 ps. Row wake_offset (-45 dBm, ss_hot, +-6.4 mV): edge_lo_ns 156.57 / 156.53
and edge_hi_ns 128.66 / 128.64 ns at 10 / 5 ps, false edges 0 / 0 (the pulse
at 5 ps in 638952e's CI: 156.51 and 128.63 ns).

Bench mixer (signoff/mixer.toml) reads the mixer's RF node by a Fourier
integral over the run's timepoints. With the trapezoid its IF amplitude
moves 0.01 dB between the steps, but the RF node's 2.43 GHz amplitude moves
5 % at tt and 14 % at ss_hot: the switches' edges kick back onto that node,
and without the breakpoints' fine steps at each edge the sum over 10 ps
points takes in part of the kickback. That bench keeps the same waveform
as pulse sources (benches/lo_pulse.inc); the model's mixer run, whose RF
node is the 50 ohm source, is converged with the trapezoid (the table).

What it buys, in Newton iterations (which set the device loading) on the
runs above against the pulse's in 638952e's CI: rx 1.85 million against
2.17 (-15 %), strong 0.74 against 0.88 (-16 %), burst (with its step back
at 10 ps) 1.25 against about 2.4 (-48 %). The CI run with both: the cost
table below.
