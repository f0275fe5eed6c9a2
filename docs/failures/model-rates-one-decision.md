# The model's rates took one decision a bit and no hysteresis

**Seen.** Bench noise (`make noiserates`, wurx/noisebench.py), tt, 2026-12-23,
on the chain as signed off before review E (three IF stages, no notch, no
package; lna and mixer extracted in the model's block runs, the back end
schematic): two records of 2000 bits at 250 kb/s, the slicer's threshold
moved 10.75 mV down from its rest offset, the IF tone at -76.1 and
-74.3 dBm with the model's noise record. The model of the time predicted a
miss rate of 0.292 and 0.028 and a false-wake rate of 0.043 per bit; the
transistors missed 0 of 1000 on bits and woke falsely in 0 of 1000 off bits
at both levels.

**Cause.** Two terms of wurx/model.py did not describe the slicer:
- a miss was one decision at the bit's end, Q((m1 - T)/s1); the comparator
  rises at the first of the bit's N (about 150) independent DET samples
  over T and then falls only under T - h, so with DET's mean 0.55 sigma
  over T it is high at the bit's end with a probability near 1, not 0.71;
- the false-wake rate added Q((T - h - m0)/s0), one sample of a FLAG that
  stays high from the bit before; FLAG stays high only if DET is over
  T - h in every sample (that term was 0.045 of the 0.043 + ...).

**Fix.** FLAG as a two-state chain over the bit's N samples (p_up =
Q((T - m)/s) while low, p_down = Q((m - T + h)/s) while high): a miss is
FLAG low at the bit's end, pi + (1 - pi) lambda^N; a false wake is a rise
in any sample or a FLAG that never falls, 1 - (1 - p_up)^N (1 - p_stay^N).
On the same block runs the mended model gives a miss rate of 6.5e-4 and
1.0e-5 and a false-wake rate of 0 at those settings, as the counts (docs/
model.md). Tests: tests/test_model.py (test_flag_chain_by_hand,
test_rates_by_hand). The sensitivity moved 1.0 dB lower at tt on those
block runs (-68.4 to -69.4 dBm, model).
