slicer: the slicer's offset at rest: THR above DET, the comparator's offset, the hysteresis
* Block bench of docs/cmp.md and docs/envdet.md (review C2, D6). The back end
* as in the back bench (benches/back_core.inc: real iref, iffilt from a 300
* ohm source per side at 0.26 V, wurx_if, cmp), enabled at 0.1 us, no IF.
* A source vos in series with THR at the comparator (its THR input is
* THR + vos) ramps from +10 mV at 3.5 us (READY is up by 3 us) to -30 mV at
* 11.5 us, 5 mV/us: FLAG sets where DET - (THR + vos) reaches the
* comparator's offset. (A DC sweep would do it without the ramp's delay, but
* its operating points fall back to gmin stepping at every point through the
* reference and the timer: many minutes a corner.)
* voff_mv: THR - DET at rest (vos = +10 mV, FLAG low), 3.3 to 3.5 us.
* trip_mv: the rise of DET over its rest level that sets FLAG at vos = 0
*          (= -vos at the trip): Voff plus the comparator's offset; its spread
*          over mismatch is the slicer's offset (docs/cmp.md).
* cmp_os_mv: the comparator's own offset (trip_mv - voff_mv).
* h_mv: THR with FLAG low less THR with FLAG high (the hysteresis leg).
.include ../cells/wurx.spice

vdd   vdd 0 {vdd}
ven   en_s 0 pwl(0 0 100n 0 101n {vdd})
ren   en_s en 100
vsp   srcp_s 0 0.26
vsn   srcn_s 0 0.26
rsp   srcp_s srcp 300
rsn   srcn_s srcn 300
.include back_core.inc
vos   thrc thr pwl(0 0.01 3.5u 0.01 11.5u -0.03)   $ THR input of cmp = THR + vos
xcmp  det thrc ready flag vdd 0 ibp_cmp enb cmp
cfl   flag 0 50f                             $ FLAG drives 50 fF

.save v(vdd) v(det) v(thr) v(flag) v(ready) v(thrc) v(xcmp.o1) v(xcmp.x1)
.tran 1n 11.5u 0 2n

.control
run
let vh = 0.5*v(vdd)[0]
meas tran det0 avg v(det) from=3.3u to=3.5u
meas tran thr0 avg v(thr) from=3.3u to=3.5u
let voff_mv = 1e3*(thr0 - det0)
meas tran ttrip when v(flag)=$&vh rise=1 td=3.5u
let trip_mv = -1e3*(0.01 - 0.04*(ttrip - 3.5e-6)/8e-6)
let cmp_os_mv = trip_mv - voff_mv
meas tran thr1 avg v(thr) from=11.3u to=11.5u
let h_mv = 1e3*(thr0 - thr1)
meas tran det1 avg v(det) from=11.3u to=11.5u
let det_move_mv = 1e3*(det1 - det0)
print voff_mv trip_mv cmp_os_mv h_mv det_move_mv
.endc
.end
