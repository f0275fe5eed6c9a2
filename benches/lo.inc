* lo: the benches' LO, the MCU's differential square of 0..vdd at 2.45 GHz,
* each side through 50 ohm, with 50 ps edges (review R7). LOP falls at half a
* period and LON at t = 0, so both switches are on at the operating point and
* the held IF nodes start balanced (docs/failures/conv-unsettled-window.md);
* complementary from t = 0 on. Every RF bench includes it (rx, rx_offset,
* conv, mixer, strong, burst and the model's mixer and chain runs), so they
* share one LO. A pulse's corners are breakpoints, after which ngspice
* restarts its step small (bench rx: 790k timepoints at a 10 ps largest
* step); an LO without corners was tried and not taken (docs/convergence.md).
* Ports: LOP, LON (the mixer's LO pins), REF (the reference of the MCU's
* on-chip nets: the die's VSS, VSSD of wurx).
.param tlo = {1/2.45e9}
.subckt lo LOP LON REF
vlop lop_s REF pulse({vdd} 0 {tlo/2} 50p 50p {tlo/2-50p} {tlo})
vlon lon_s REF pulse({vdd} 0 0 50p 50p {tlo/2-50p} {tlo})
rlop lop_s LOP 50
rlon lon_s LON 50
.ends lo
