# lna: the input loop's return on the shared RF ground bonds made the LNA unstable

Seen (bench `lnastab` with the package in place, `signoff sim
signoff/wurx.toml lnastab --corner tt,ss_cold,ss_hot,ff_hot`, extracted lna,
2026-12-23): with Ls (SRC to the LNA's RF ground VSSRF) returned through the
same three VSSRF bonds (1 nH each, k = 0.3, 0.53 nH together) as the tank
capacitors, the cascode gate's decap, the ITEST decap and the substrate ties,
mu_min was 0.664 (tt), 0.776 (ss_cold), 0.748 (ss_hot) and 0.644 (ff_hot),
all at 3.99 GHz, with |S12| up to -5 dB near 4.2 GHz. Shorter bonds did not
cure it: 0.88 at tt with 0.2 nH a bond (`--at lbrf=0.2n,0.4n,0.6n`, tt and
ff_hot: 0.880 / 0.797 / 0.741 at tt).

Cause: the input loop (pad, Lg, CB, Cd, M1's source, Ls) carries the signal
current at and above the band; returned through the VSSRF bonds it moves
VSSRF, which is the ground of the tank capacitor and the cascode gate, so
the output is fed back to the input through the bond. Experiments on a
copy of the run's deck (tt, ngspice direct, not kept as benches): with Ls
alone returned to the board's ground mu_min rose to 0.995 (at 9.5 GHz); with
the tank's capacitors alone returned there, 0.920; with the ITEST decap
returned there, 0.409 (worse); the cascode gate's damping resistor moved it
by 0.02 at most (0.689 with none, 0.712 with 175 ohm).

Fix: Ls's return on its own pad, VSSLS, with two down-bonds of its own
(0.65 nH, part of the degeneration: the Ls spiral went from 1.8 to 1.9 nH
after the retune with the new bonds); VSSRF keeps the tank, the cascode
gate, the ITEST decap and the substrate ties. With it and 175 ohm in the
cascode gate's decap path: mu_min 0.9955 (tt), 1.001 (ss_cold), 0.9978
(ss_hot), 0.9928 (ff_hot) at 8.4 to 8.9 GHz (docs/lna.md); the remaining
shortfall near 9 GHz is open (signoff/pending, lna-stability-9ghz).
