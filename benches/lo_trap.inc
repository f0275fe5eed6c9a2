* lo_trap: the pulse pair of benches/lo.inc (0..vdd, 50 ps edges, LON falling
* at t = 0, LOP held high until half a period) written as B sources of
* time, so ngspice sets no breakpoint at its corners; into 1 kohm it differs
* from the pulse pair by under 1e-14 V (benches/lo_trap_check.sp). Tried against the pulse by
* `make lotrap` (docs/convergence.md, "A breakpoint-free LO"); no CI bench
* includes it. Same ports as lo: LOP, LON, REF. ph is the phase in the
* period, time - tlo*floor(time/tlo); tlo comes from the including deck.
.subckt lo LOP LON REF
.param tr = 50p
blon lon_s REF v = {vdd}*max(0, min(1, max(1 - (time - tlo*floor(time/tlo))/tr, (time - tlo*floor(time/tlo) - tlo/2)/tr)))
blop lop_s REF v = {vdd}*(time < tlo/2 ? 1 : max(0, min(1, min((time - tlo*floor(time/tlo))/tr, 1 - (time - tlo*floor(time/tlo) - tlo/2)/tr))))
rlop lop_s LOP 50
rlon lon_s LON 50
.ends lo
