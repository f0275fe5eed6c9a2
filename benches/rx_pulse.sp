rx_pulse: bench rx with the pulse LO it had before (reference, make reference)
* benches/rx.sp with benches/lo_pulse.inc in place of benches/lo.inc: the
* reference that bench rx's breakpoint-free LO is held against, every
* figure at every corner (docs/convergence.md). Not a row.
.include ../cells/wurx.spice

xdut  vdd 0 itest rfin lop lon en trim3 trim2 trim1 trim0 flag vssd wurx
.include lo_pulse.inc
xlo   lop lon vssd lo
.include rx_body.inc
.end
