# The trim reach did not cover the slow parts' tail

Seen: bench `trim` of the first cut (commit 413e7e8), `signoff sim
signoff/wurx.toml trim --corner ss_cold` (schematic, 30 runs, 2026-12-22):
signed untrimmed error about -11% with sigma 5.4% at ss_cold and +22% with
6.6% at ff_hot, against a reach of -32% / +27% (review D4). A part 3 sigma
low at ss_cold (-27%) needs +37% of reach upward: out of span.

Cause: two things at once. The reference's current at 27 C follows
res_high_po's corner (-11% at res high, +22% at res low), and the mirror's
mismatch was large: M3 (12/0.15 um, 1.8 um2) against M1 at M1's gm/Id of 14,
and a single 8/1 um PMOS diode against the legs.

Fix (docs/lna.md, Trim): larger mirror units (PMOS unit 16/2 um at 10 uA, M3
36/0.15 um) cut sigma by about a fifth; a smaller fixed leg (22 units, bits of
2 to 16 units) widened the reach to -40% / +34%; the mid code was set about
4% above the target to centre the reach on the signed spread. Three attempts
are in docs/lna.md. 300-part lots at ss_cold and ff_hot (`make trim300`) show
no part out of span and margins above 5 points.
