# Bench mixer's reading was not converged with the breakpoint-free LO

**Seen.** With benches/lo.inc as the pulse's trapezoid written without
breakpoints (2026-12-25), bench mixer (signoff/mixer.toml) read 2.317 dB at
10 ps and 1.898 dB at 5 ps at tt, 3.009 and 1.740 dB at ss_hot (`signoff
sim`, `--samples 0`, lna and mixer extracted), against the 0.2 dB stated; the clean-clone CI of
c28449f's tree read 2.04 to 3.03 dB at the four corners against the pulse's
1.75 to 1.96 dB.

**Cause.** The IF amplitude moved 0.01 dB; the RF node's 2.43 GHz amplitude
moved 5 % (tt) and 14 % (ss_hot). The bench takes that amplitude by a
Fourier integral over the run's timepoints at the mixer's RF pin, where the
switches' edges kick back; with the pulse, each edge's corners are
breakpoints followed by fine steps, and without them the 10 ps points take
in part of the kickback.

**Fix.** Bench mixer keeps the same waveform as pulse sources
(benches/lo_pulse.inc): 1.892 / 1.895 dB (tt) and 1.745 / 1.750 dB (ss_hot)
at 10 / 5 ps (docs/convergence.md). The other RF benches read the pin, the
IF or FLAG and are converged with the trapezoid.
