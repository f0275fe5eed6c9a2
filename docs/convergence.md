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
- The pulse LO stays (benches/lo.inc, now one LO for every RF bench, both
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
  pulse. Not taken.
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
