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
