back: the IF back end (ifamp x2, envdet, cmp) biased by the real iref, keyed IF
* Block bench of docs/ifamp.md, docs/envdet.md and docs/cmp.md. The cells as
* wired inside wurx (benches/back_core.inc): iref biases every block, the
* first ifamp is fed through the iffilt cell from a 300 ohm source per side
* (the mixer's switch, 230 ohm, and its 1 pF coupling, 65 ohm at 2.45 GHz),
* DC 0.26 V (the mixer's switch node); the second ifamp loaded by envdet,
* envdet by cmp, FLAG by 50 fF. EN rises at 0.1 us with a 1 ns edge; from
* 4.1 us three bursts of 300 ns on, 300 ns off of a 20 MHz IF, keyed with
* 2 ns edges at the same times as the rx bench; end at 6.2 us.
* vif: peak differential IF at the iffilt input (srcp - srcn), parameter
* (at -45 dBm at the pin the chain gives about 20 mV there, see docs/ifamp.md).
.include ../cells/wurx.spice

.param vif = 0.02
.param ph = 0

vdd   vdd 0 {vdd}
ven   en_s 0 pwl(0 0 100n 0 101n {vdd})
ren   en_s en 100
vkey  key 0 pwl(0 0 4.099u 0 4.101u 1 4.399u 1 4.401u 0 4.699u 0 4.701u 1 4.999u 1 5.001u 0
+ 5.299u 0 5.301u 1 5.599u 1 5.601u 0)
bsp   sp_s 0 v = 0.26 + 0.5*{vif} * v(key) * sin(2*3.14159265358979*20e6*time + {ph})
bsn   sn_s 0 v = 0.26 - 0.5*{vif} * v(key) * sin(2*3.14159265358979*20e6*time + {ph})
rsp   sp_s srcp 300
rsn   sn_s srcn 300
.include back_core.inc
xcmp  det thr ready flag vdd 0 ibp_cmp enb cmp
cfl   flag 0 50f                             $ FLAG drives 50 fF

.save v(vdd) v(key) v(flag) v(det) v(thr) v(xifc.xdet.deta) v(ifop) v(ifon) v(xifc.if1p) v(xifc.if1n) v(xifc.xif2.gp) v(xifc.xif2.gn) v(ready) i(vdd)
.tran 0.2n 6.2u 0 0.2n

.control
run
let vh = 0.5*v(vdd)[0]
* FLAG edges over the whole run beyond two a burst (as rx.false_edges)
let hi = v(flag) gt vh
let n = length(hi)
let d = abs(hi[1,n-1] - hi[0,n-2])
let false_edges = mean(d)*length(d) - 6
* flag delays after each key edge (50 % of the edge)
meas tran don1 trig at=4.1u targ v(flag) val=$&vh rise=1 td=4.1u
meas tran doff1 trig at=4.4u targ v(flag) val=$&vh fall=1 td=4.4u
meas tran don2 trig at=4.7u targ v(flag) val=$&vh rise=1 td=4.7u
meas tran doff2 trig at=5.0u targ v(flag) val=$&vh fall=1 td=5.0u
meas tran don3 trig at=5.3u targ v(flag) val=$&vh rise=1 td=5.3u
meas tran doff3 trig at=5.6u targ v(flag) val=$&vh fall=1 td=5.6u
let on_ns = 1e9*max(max(don1,don2),don3)
let off_ns = 1e9*max(max(doff1,doff2),doff3)
let edge_ns = max(on_ns,off_ns)
* baseline before the first burst, 3.6 to 4.1 us
meas tran det0 avg v(det) from=3.6u to=4.1u
meas tran thr0 avg v(thr) from=3.6u to=4.1u
let voff_mv = 1e3*(thr0 - det0)
* in the second half of the first burst (FLAG high): step, ripple, THR, swing
meas tran detb avg v(det) from=4.25u to=4.4u
meas tran detmax max v(det) from=4.25u to=4.4u
meas tran detmin min v(det) from=4.25u to=4.4u
meas tran thrb avg v(thr) from=4.25u to=4.4u
let dmt = v(det) - v(thr)
meas tran trough min dmt from=4.25u to=4.4u
meas tran o2max max v(ifop) from=4.25u to=4.4u
meas tran o2min min v(ifop) from=4.25u to=4.4u
meas tran o1max max v(xifc.if1p) from=4.25u to=4.4u
meas tran o1min min v(xifc.if1p) from=4.25u to=4.4u
let step_mv = 1e3*(detb - det0)
let ripple_mv = 1e3*(detmax - detmin)
meas tran detamax max v(xifc.xdet.deta) from=4.25u to=4.4u
meas tran detamin min v(xifc.xdet.deta) from=4.25u to=4.4u
let ripple1_mv = 1e3*(detamax - detamin)
let h_mv = 1e3*(thr0 - thrb)
let trough_mv = 1e3*trough
let swing_mv = 1e3*(o2max - o2min)/2
let swing1_mv = 1e3*(o1max - o1min)/2
* what the burst leaves behind: differential offset at the second ifamp's
* gates and outputs, one IF cycle averaged, 50 to 100 ns after the off edge
let gd = v(xifc.xif2.gp) - v(xifc.xif2.gn)
let od = v(ifop) - v(ifon)
meas tran gofs avg gd from=4.45u to=4.5u
meas tran oofs avg od from=4.45u to=4.5u
let gate_ofs_mv = 1e3*gofs
let out_ofs_mv = 1e3*oofs
* settling 3 us after enable against 3.6 to 4.1 us
let ifcm = 0.5*(v(ifop) + v(ifon))
meas tran ifcm_3 avg ifcm from=3.095u to=3.105u
meas tran ifcm_f avg ifcm from=3.6u to=4.1u
meas tran det_3 avg v(det) from=3.095u to=3.105u
let settle_ifcm_pct = 100*abs(ifcm_3 - ifcm_f)/abs(ifcm_f)
let settle_det_pct = 100*abs(det_3 - det0)/abs(det0)
* supply current of iref and the back end, before the bursts
meas tran iddm avg i(vdd) from=3.6u to=4.1u
let idd_ua = -1e6*iddm
print edge_ns on_ns off_ns false_edges voff_mv h_mv step_mv ripple_mv ripple1_mv trough_mv swing_mv swing1_mv gate_ofs_mv out_ofs_mv settle_ifcm_pct settle_det_pct idd_ua
.endc
.end
