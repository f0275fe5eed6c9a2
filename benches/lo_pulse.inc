* lo_pulse: the LO the RF benches had before benches/lo.inc, kept as the
* reference of that change (make reference, docs/convergence.md): the same
* square of 0..vdd at 2.45 GHz through 50 ohm with 50 ps edges, made of
* pulses, whose corners are breakpoints. LOP falls at half a period and LON
* at t = 0, so both switches are on at the operating point, as bench conv
* had it (the IF starts balanced; rx's first half period is immaterial).
.param tlo = {1/2.45e9}
.subckt lo LOP LON REF
vlop lop_s REF pulse({vdd} 0 {tlo/2} 50p 50p {tlo/2-50p} {tlo})
vlon lon_s REF pulse({vdd} 0 0 50p 50p {tlo/2-50p} {tlo})
rlop lop_s LOP 50
rlon lon_s LON 50
.ends lo
