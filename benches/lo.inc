* lo: the benches' LO, the MCU's differential square of 0..vdd at 2.45 GHz,
* each side through 50 ohm, with 50 ps edges from rail to rail (review R7).
* LOP falls at half a period and LON at t = 0, so both switches are on at the
* operating point and the held IF nodes start balanced
* (docs/failures/conv-unsettled-window.md); complementary from t = 0 on.
* Every RF bench includes it (rx, rx_offset, conv, strong, burst and the
* model's mixer and chain runs), so they share one LO; bench mixer has the
* same waveform as pulse sources (benches/lo_pulse.inc, which says why).
* The trapezoid is written as B sources of time, not as pulse sources: a
* pulse's corners are breakpoints, after which ngspice restarts its step
* small (bench rx: 790k timepoints with the pulse at a 10 ps largest step,
* 620k with these). Into 1 kohm it differs from the pulse pair
* pulse(vdd 0 tlo/2 50p 50p tlo/2-50p tlo), pulse(vdd 0 0 ...) by under
* 1e-14 V (benches/lo_trap_check.sp, run by make convergence); the benches'
* figures against the pulse's: docs/convergence.md.
* Each expression writes out the phase in the period, time - tlo*floor(time/tlo).
* Ports: LOP, LON (the mixer's LO pins), REF (the reference of the MCU's
* on-chip nets: the die's VSS, VSSD of wurx).
.param tlo = {1/2.45e9}
.subckt lo LOP LON REF
.param tr = 50p
blon lon_s REF v = {vdd}*max(0, min(1, max(1 - (time - tlo*floor(time/tlo))/tr, (time - tlo*floor(time/tlo) - tlo/2)/tr)))
blop lop_s REF v = {vdd}*(time < tlo/2 ? 1 : max(0, min(1, min((time - tlo*floor(time/tlo))/tr, 1 - (time - tlo*floor(time/tlo) - tlo/2)/tr))))
rlop lop_s LOP 50
rlon lon_s LON 50
.ends lo
