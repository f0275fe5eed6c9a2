* lo: the benches' LO, the MCU's differential square of 0..vdd at 2.45 GHz,
* each side through 50 ohm, with about 50 ps edges (10 to 90 %) and no
* corners: vdd/2*(1 +- tanh(2.86*sin(2*pi*flo*t))). The argument 2.86 sets
* the 10-90 % edge: tanh(x) = +-0.8 at x = +-1.10, sin = +-0.384, 0.79 rad,
* 51 ps at 2.45 GHz; the flat tops sit within 0.4 % of the rails.
* Why not a pulse: each of a pulse's four corners a period is a breakpoint,
* after which ngspice restarts its step at a tenth of the distance to the
* next one (bench rx: 790k timepoints at a 10 ps largest step against 620k
* with this LO; docs/convergence.md). The same swing and edge time, so the
* same switches' drive; t = 0 has both sides at vdd/2, so both switches are
* half on at the operating point and the held IF nodes start balanced.
* Ports: LOP, LON (the mixer's LO pins), REF (the reference of the MCU's
* on-chip nets: the die's VSS, VSSD of wurx).
.param flo = 2.45e9
.subckt lo LOP LON REF
blop lop_s REF v = {vdd}*0.5*(1 + tanh(2.86*sin(2*3.14159265358979*flo*time)))
blon lon_s REF v = {vdd}*0.5*(1 - tanh(2.86*sin(2*3.14159265358979*flo*time)))
rlop lop_s LOP 50
rlon lon_s LON 50
.ends lo
