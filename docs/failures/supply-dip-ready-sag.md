# supply: a READY that sags at the dip's level counted as a re-arming edge

Seen: bench supply, crossing x_ss_cold_hv (ss, -40 C, 1.98 V), schematic
iref, 2026-12-23, after the fast-settle path of review E3 put READY on the
gates of the mixer and of every ifamp stage: ready_dip_us = 1000 ("READY rose
before VDD was back"); 2.782 us on the signed-off cell. The other seven
corners and crossings held (2.10 to 2.88 us).

Cause: READY stays high until the supply-good detector sees the dip, about
190 ns after VDD passed its falling trip at this corner (VDD at 1.0 V from
8.1 us, GG up at 8.25 us, READY down at 8.3 us). Meanwhile READY follows VDD
down, with its heavier load (about 0.25 pF more gate) 22 mV under it
(0.978 V at 8.12 us) through the NOR's weak pull-up at ss -40 C, and
recovers toward 1.0 V. The bench took READY's second crossing of a fixed
vdd/2 (0.99 V at 1.98 V) from t = 0 as the re-arming edge: the sag and
recovery crossed it at 8.187 us, before VDD was back. READY never fell and
rose again during the dip.

Fix (bench): the re-arming edge is READY's first rise through half the
instantaneous VDD after it fell through it from 8 us on, and it must come
after VDD is back above 1.62 V; a READY that never falls in the dip still
fails (no fall, no rise: 1000), and one that rises again before VDD is back
still fails. Shown by: bench supply at the four corners and the four
crossings (docs/iref.md). The detector's 190 ns at -40 C, with READY high
while VDD sits at 1.0 V, is as it was on the signed-off cell (not changed).
