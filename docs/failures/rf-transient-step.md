# The RF transients were not converged in their step (review F7)

**Seen.** Bench conv at tt gave 60.06 dB at a 5 ps largest step, 59.98 dB
at 10 ps and 65.72 dB at 20 ps, the step that rx and rx_offset ran at; rx
at -66 dBm showed the 20 ps chain's DET step. Every rx-length figure rested
on a chain some 5.7 dB stronger than the circuit.

**Cause.** The single-balanced mixer draws the LO's even harmonics from the
LNA's tank (2.09 mV at 4.9 GHz, 0.13 mV at 24.5 GHz at the tank against 0.69
mV of the wanted tone at -70 dBm, conv at 5 ps). A step of 12.5 ps or more
aliases the switching products into the band: the LNA's output at 2.43 GHz
and the mixer's at 20 MHz both come out wrong, the mixer's conversion at
20 ps 2.7 times the 4/pi a passive mixer can give. Gear, which damps, and an
adaptive step held near 9 ps on average were as wrong: the error follows the
largest steps. At 20 ps bench rx also put a FLAG pulse at READY's release
(2.59 us), with no tone at all (docs/convergence.md).

**Fix.** Every RF transient at a 10 ps largest step, shown converged against
5 ps at tt and ss_hot (make convergence, docs/convergence.md); part of the
cost of the finer step won back by KLU, the project's own rows on short
benches from the enabled operating point (benches/strong.sp,
benches/burst.sp) and fewer trim operating points. An LO without corners
(fewer timepoints) was tried and not taken (docs/convergence.md).
