# lna: the package took 5 to 6 dB of LNA gain and about 5 dB of the model's sensitivity

Seen (2026-12-23, lna and mixer extracted, the rest schematic): with the
package and the on-chip spirals in place and the coils retuned for the match
and stability, the gain from the board's RFIN to the tank node at 2.45 GHz
is 17.5 / 15.5 / 15.9 / 18.5 dB (tt / ss_cold / ss_hot / ff_hot, bench
`lna`, `signoff sim signoff/wurx.toml lna --corner tt,ss_cold,ss_hot,ff_hot`)
against 23.8 / 20.9 / 21.2 / 23.8 dB before (docs/lna.md). The conversion
gain keeps its row (58.1 dB at least, limit 30 dB, bench `conv`), but the
model's sensitivity (a stretch row, at most -65 dBm) reads -63 dBm at tt
(`signoff sim signoff/wurx.toml model --corner tt`) against -68.4 dBm before
(docs/datasheet.md): the detection threshold, not noise, sets it (review
D8), so the chain's lost gain moves it almost dB for dB.

Cause: not broken down by a committed run. Measured in dev runs: the tank
damping resistor's 600 ohm (for mu >= 1 near 8.5 GHz) costs about 1 dB; the
rest comes with the package and spirals: a larger degeneration (Ls 1.9 nH
spiral plus 0.65 nH of VSSLS bonds, against 1.5 nH before) for the real part
of the input, which the pad's capacitance ahead of Lg turns down; La's
substrate capacitance (57 fF each end) at D1 and S2; Lout set at 4.4 nH for
the match at ff_hot (the output tank sets the input's real part through
Cgd1).

Tried (dev runs of bench lna at tt and ff_hot, not kept): Lout 4.1 nH gave
+0.3 dB at tt and -10.8 dB of S11 at ff_hot; Ls 1.5 nH with Lg 4.9 nH gave
+1.0 dB at tt and +1.3 dB at ff_hot with S11 -11.4 dB, but less
degeneration lowers mu (the VSSLS sweep, docs/lna.md) and it was not run
through lnastab and conv in the time; the kept values are 4.7 / 1.9 / 4.4 nH.

Fixed in part (review F4, issue 17, 2026-12-24): the coils retuned with mu
in the loop, Lg 4.5, Ls 1.8, La 8, Lout 4.3 nH: the gain to OUT at 2.45 GHz
is 20.5 / 17.9 / 18.3 / 22.3 dB (+1.9 to +2.4 dB; bench lna, four corners,
`--out build/runs/f4_lna`), mu_min 1.052 at the worst, and the model's
sensitivity -66.1 / -65.8 / -65.3 / -64.9 dBm (bench model, `--out
build/runs/f4c2_model_CORNER`), the stretch met but at ff_hot; with the
strapped spirals and the middle IF pair at L = 0.25, -66.9 / -66.6 / -66.2 /
-65.8 dBm, met at every corner (the clean-clone CI run of 56d9dd1). A
lower Ls took mu under the 1.05 margin (docs/failures/lna-f4-degeneration-stability.md);
the gain came from La (docs/lna.md, "Review F4"). Against the figures before
the package (23.8 / 20.9 / 21.2 / 23.8 dB) 1.5 to 3.3 dB is still lost;
the coils' Q = 10 is itself above what their track allows
(docs/failures/spiral-q-track-resistance.md).
