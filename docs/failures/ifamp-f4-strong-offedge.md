# Review F4's IF gain with the retuned LNA: the -10 dBm off edge past 200 ns

## Seen

With review F4's LNA retune (coils Lg 4.5, Ls 1.8, La 8, Lout 4.3 nH, the
strapped spiral, the trim unit at 10.5 uA) and the IF helper's kept sizes
(the first and middle pairs at L = 0.25, the middle RL 7.35 kohm, +4.9 dB of
IF gain), bench strong (three -10 dBm bursts, the enabled receiver, lna and
mixer extracted, `signoff sim signoff/wurx.toml strong --corner
tt,ss_cold,ss_hot,ff_hot --samples 0 -j 4`, 2026-12-24) read 156.7 / 197.9 /
203.6 / 110.5 ns (tt / ss_cold / ss_hot / ff_hot): row wake_strong (at most
200 ns) missed at ss_hot, on every off edge alike (200.7 to 203.6 ns). The
model's sensitivity on that chain was -69.9 / -69.6 / -69.0 / -69.0 dBm.
Before issue 17 the same row read 161.5 ns at ss_hot (docs/convergence.md).

## Cause

The off edge waits for the chain to leave limiting after the tone stops: the
more gain ahead of the limiter, the longer the tone's decaying tail keeps it
limited, about 5 to 6 ns a dB at ss_hot (read from the runs below: 0 dB of
IF gain added 178.0 ns, +1.2 dB 182.6 ns, +4.9 dB 203.6 ns; the LNA's
+2 dB alone moved 161.5 to 178.0 ns). Not broken down into the pole that
sets the tail; the three off edges agree within 3 ns, so it is not the slow
couplings' residue, which grows burst by burst.

IF gain added: the model's if_gain_db at ss_hot (bench model) against
41.05 dB, the chain before issue 17 (45.94 dB less the IF helper's +4.89 dB).

## Tried (bench strong at ss_cold and ss_hot, `--samples 0`, 2026-12-24,
scratch worktrees holding the committed tree with one line of wurx_if
changed; bench model at ss_hot for the sensitivity)

| middle stage (first stage) | IF gain added | strong ss_cold / ss_hot | model ss_hot |
|---|---|---|---|
| RL 7.35 kohm, L 0.25 (L 0.25) | +4.9 dB | 197.9 / 203.6 ns | -69.0 dBm |
| RL 6.3 kohm, L 0.25 (L 0.25) | +4.4 dB | 193.9 / 203.1 ns | -68.6 dBm |
| RL 5.6 kohm, L 0.25 (L 0.25) | +4.0 dB | 190.6 / 199.7 ns | -68.3 dBm |
| RL 7.35 kohm, RB 30 kohm, L 0.25 (L 0.25) | +4.9 dB | 199.6 / 205.4 ns | not run |
| RL 7.35 kohm, RB 30 kohm, L 0.25 (RB 100 kohm, L 0.25) | +4.9 dB | 203.0 / 207.4 ns | not run |
| RL 4.2 kohm, L 0.15 (L 0.25) | +1.6 dB | 179.2 / 186.2 ns | -66.3 dBm |
| RL 4.2 kohm, L 0.25 (L 0.15), kept | +1.2 dB | 176.4 / 182.6 ns | -66.2 dBm |
| as before issue 17 | 0 | not run / 178.0 ns | not run |

A faster middle coupling (RB 30 kohm, tau 120 ns) did not shorten the edge,
which rules out the middle gates' rectified residue as the cause here.

## Fix

The middle stage's pair at L = 0.25 with its RL at 4.2 kohm, the first stage
as before issue 17: wake_strong 182.6 ns at ss_hot, 17 ns inside its limit,
and the model's sensitivity -66.2 dBm at ss_hot, -65.8 dBm at ff_hot
(the stretch row at most -65 dBm). The larger gain waits for a chain whose
limiting recovers faster (the tail's pole found first).
