# The notch's legs on VSS made DET lag a supply dip and FLAG pulse

**Seen.** `make crossings`, bench supply (the 1 us dip of VDD to 1.0 V with
0.1 us edges, EN tied high), 2026-12-23, after the twin-T notch of review E4:
flag_edges = 2 at x_ff_hot_lv, x_ss_rc_low and x_ff_rc_high (0 at
x_ss_cold_hv). A copy of the x_ss_rc_low run with FLAG written out: FLAG rose
at 8.046 us, VDD falling through 1.43 V with READY still high, and fell at
8.181 us when READY went low.

**Cause.** DETA and THR follow VDD one to one (the IF outputs hang from VDD
through their load resistors; the followers and the replica follow them).
THR follows at once; DET is DETA through the notch, whose shunt legs (2C and
R/2) returned to VSS, so its low-pass path (about 10 MHz) held DET back by
some 0.1 V on an 8 V/us supply edge: DET over THR, FLAG high until READY
fell.

**Fix.** The notch's shunt legs return to VDD (cells/envdet.spice): a
supply step moves DETA, the legs and so DET together, and DET keeps up with
THR. VDD and VSS are both AC ground, so the notch is the same for the
signal. Bench supply after the fix (signoff sim signoff/crossings/
wurx-crossings.toml supply, 2026-12-23): flag_edges = 0 at the four locked
corners and the four crossings.
