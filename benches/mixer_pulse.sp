mixer_pulse: bench mixer with the pulse LO it had before (reference, make reference)
* benches/mixer.sp with benches/lo_pulse.inc in place of benches/lo.inc (docs/convergence.md). Not a row.
.include ../cells/wurx.spice
.include ../cells/lna.spice
.include ../cells/iref.spice
.include ../cells/iffilt.spice
.include ../cells/ifamp.spice
.include lo_pulse.inc
xlo   lop lon vss_d lo
.include mixer_body.inc
.end
