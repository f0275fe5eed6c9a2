conv_pulse: bench conv with the pulse LO it had before (reference, make reference)
* benches/conv.sp with benches/lo_pulse.inc in place of benches/lo.inc (docs/convergence.md). Not a row.
.include ../cells/wurx.spice
.include lo_pulse.inc
xlo   lop lon vssd lo
.include conv_body.inc
.end
