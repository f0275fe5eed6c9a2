# ifamp: the off edge took 228 ns after a -10 dBm burst (review D1)

Seen: bench `rx` with `pin_dbm = -10` (`signoff sim signoff/wurx.toml rx
--corner tt --at pin_dbm=-10`), schematic, first-cut IF stages: off edges
228, 220 and 219 ns, against 200 ns; 232 ns in one mismatch sample. The
back-end bench `back` with a 0.84 V IF (the level the mixer gives at -10
dBm) and the first-cut sizes (wurx_if with the ifamp defaults) reproduced it
at tt: 215, 174, 96 and 200 ns
with the IF phase at the key edges at 0, pi/4, pi/2 and 3 pi/4. At phase 0
it printed, one IF cycle averaged 50 to 100 ns after the off edge, 68 mV
differential at the second ifamp's gates (gate_ofs_mv) and 313 mV at its
outputs (out_ofs_mv). DET follows the larger of IFO+ and IFO-, so it stayed
above THR until that offset had decayed (about 200 ns).

Cause: each stage's input is a high-pass RB·(Cc + Cg) of 172 ns. A burst
that starts and stops leaves a charge on Cc: for a sine of amplitude A the
residue after the burst is up to A/(ω·τ) (39 mV differential at the first
stage for the 0.84 V IF), and for the first stage's limited output, a square
of amplitude B, up to B·T/(4τ) (47 mV at the second stage, T = 50 ns), each
decaying with τ = 172 ns. The first stage's residue, amplified 4.7 times,
reaches the second stage's gates as a step; the second stage (gain 4.5)
turns 10 to 20 mV into an output offset that keeps DET above THR. The
residue scales with the input (A) or the limited swing (B), so a -45 dBm
tone leaves little (out_ofs 17 mV, 53 ns at tt) and a strong tone a lot.

Fix (docs/ifamp.md): the two stages are sized apart, one cell with
instance sizes. The second stage's coupling is fast, Cc 1.8 pF and RB
8 kohm, τ about 25 ns (high-pass 6 to 9 MHz): its own residue decays within
75 ns, and the first stage's slow residue reaches it differentiated, scaled
by τ2/τ1. The first stage's RB is 100 kohm (τ1 about 430 ns), which cuts
its residue 2.5 times and the part that passes the second coupling 6 times;
its load is 4.2 kohm in place of 2.8 kohm, which wins back the second
coupling's 1.5 dB. After the fix (schematic): rx at -10 dBm 122.5 ns (tt),
128.3 (ss_cold), 135.5 (ss_hot), 94.7 (ff_hot), no false edge; back at
0.84 V at most 144 ns over the four corners and IF phases.
