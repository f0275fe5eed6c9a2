* lo_pulse: the LO of benches/lo.inc (0..vdd at 2.45 GHz, 50 ps edges, each
* side through 50 ohm, LON falling at t = 0, LOP held high until half a
* period) written as pulse sources, for bench mixer alone. A pulse's corners
* are breakpoints, after which ngspice restarts its step small; bench mixer
* reads the mixer's RF node, where the switches' edges kick back, by a
* Fourier integral over the run's timepoints, and that reading needs the
* fine steps at the edges: with lo.inc's breakpoint-free trapezoid its gain
* moved 0.42 dB at tt between 10 and 5 ps (2026-12-25, the RF node's
* amplitude; the IF's 0.01 dB), over the 0.2 dB stated; with these pulses
* 0.003 dB (docs/convergence.md). The same waveform as lo.inc to under
* 1e-14 V (benches/lo_trap_check.sp). Ports as lo: LOP, LON, REF.
.param tlo = {1/2.45e9}
.subckt lo LOP LON REF
vlop lop_s REF pulse({vdd} 0 {tlo/2} 50p 50p {tlo/2-50p} {tlo})
vlon lon_s REF pulse({vdd} 0 0 50p 50p {tlo/2-50p} {tlo})
rlop lop_s LOP 50
rlon lon_s LON 50
.ends lo
