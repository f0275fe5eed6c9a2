* rx_body: the rx bench's stimulus, probes and figures, shared by benches/rx.sp
* (the product top wurx) and benches/rx_offset.sp (wurx_front, a DC source in
* series with THR, cmp). The including deck defines xdut with wurx's ports
* (vdd 0 itest rfin lop lon en trim3 trim2 trim1 trim0 flag) and the nets
* xdut.det, xdut.thr, xdut.ifop, xdut.ifon, xdut.ready, and the LO as xlo
* (benches/lo.inc); the IF chain's inner
* nets are named in one place, benches/if_nodes.inc (included below).
.param pin_dbm = -45
.param vrf = {2*sqrt(2*50*10**(pin_dbm/10)*1e-3)}  $ EMF for pin_dbm into a matched 50 ohm pin

vdd   vdd 0 {vdd}
vmi   vdd itest 0                           $ ammeter: ITEST tied to VDD, the LNA's own current
ven   en_s vssd pwl(0 0 100n 0 101n {vdd})     $ enable with a 1 ns edge
ren   en_s en 100
vt3   trim3 vssd {vdd}                         $ code 8 = 1000
vt2   trim2 vssd 0
vt1   trim1 vssd 0
vt0   trim0 vssd 0

* LO: the including deck's (benches/lo.inc: square through 50 ohm, 50 ps
* edges), instance xlo between lop, lon and vssd

* RF: a 2.43 GHz tone keyed by a 2 ns-edged envelope, through 50 ohm
vkey  key 0 pwl(0 0 4.099u 0 4.101u 1 4.399u 1 4.401u 0 4.699u 0 4.701u 1 4.999u 1 5.001u 0
+ 5.299u 0 5.301u 1 5.599u 1 5.601u 0)
brf   rf_s 0 v = {vrf} * v(key) * sin(2*3.14159265358979*2.43e9*time)
rrf   rf_s rfin 50

cfl   flag vssd 50f                            $ FLAG drives 50 fF

.include if_nodes.inc
.save v(vdd) v(key) v(flag) v(xdut.det) v(xdut.thr) v(xdut.ifop) v(xdut.ifon) v(xdut.ready) i(vdd) i(vmi)
* 10 ps steps at most: the largest step at which halving it moves no figure
* past its tolerance; 20 ps gave false edges and an edge 11 ns late, and
* bench conv 5.7 dB too much gain (review F7, docs/convergence.md). KLU: the
* same figures as the default solver, a sixth cheaper (docs/convergence.md).
.option klu
.param tmax = 10p                          $ largest step (make convergence halves it)
.tran 1n 6.2u 0 {tmax}                        $ 1 ns output grid for the plot

.option acct
.control
run
* the run's cost: timepoints, rejected points, Newton iterations, load time
* (docs/convergence.md, the CI cost table)
rusage all
let vh = 0.5*v(vdd)[0]
* flag edges over the whole run, power-down and start-up included
let hi = v(flag) gt vh
let n = length(hi)
let d = abs(hi[1,n-1] - hi[0,n-2])
* a count: rounded, since mean*length carries float error (-8.9e-16 seen)
let nedge = floor(mean(d)*length(d) + 0.5)
let false_edges = nedge - 6
* flag delay after each tone edge at the pin (50 % of the keying edge)
meas tran don1 trig at=4.1u targ v(flag) val=$&vh rise=1 td=4.1u
meas tran doff1 trig at=4.4u targ v(flag) val=$&vh fall=1 td=4.4u
meas tran don2 trig at=4.7u targ v(flag) val=$&vh rise=1 td=4.7u
meas tran doff2 trig at=5.0u targ v(flag) val=$&vh fall=1 td=5.0u
meas tran don3 trig at=5.3u targ v(flag) val=$&vh rise=1 td=5.3u
meas tran doff3 trig at=5.6u targ v(flag) val=$&vh fall=1 td=5.6u
* ready: EN at the pin (50 % of its edge, 100.5 ns) to READY at vdd/2
meas tran tready trig at=100.5n targ v(xdut.ready) val=$&vh rise=1
let ready_us = 1e6*tready
let edge_ns = 1e9*max(max(max(don1,doff1),max(don2,doff2)),max(don3,doff3))
* settling: 3 us after enable (3.1 us) against the mean of 3.6 to 4.1 us
let ilna = i(vmi)
let vdet = v(xdut.det)
meas tran ilna_3 avg ilna from=3.095u to=3.105u
meas tran ilna_f avg ilna from=3.6u to=4.1u
meas tran det_3 avg vdet from=3.095u to=3.105u
meas tran det_f avg vdet from=3.6u to=4.1u
let settle_lna_pct = 100*abs(ilna_3 - ilna_f)/abs(ilna_f)
* IF common mode: the worst of the eight IF pairs (benches/if_nodes.inc:
* mixer outputs, filter outputs, each stage's gates and outputs, IFO), each
* against its own mean of 3.6 to 4.1 us (review E3); ifcm_node names it (1 to 8)
let settle_ifcm_pct = 0
let ifcm_node = 0
let k = 0
foreach nd cm_mix cm_flt cm_g1 cm_o1 cm_gm cm_om cm_g2 cm_ifo
  let k = k + 1
  let c3 = -1e30
  let cf = -1e30
  meas tran c3 avg v($nd) from=3.095u to=3.105u
  meas tran cf avg v($nd) from=3.6u to=4.1u
  let e = 1000
  if c3 > -1e29
    if abs(cf) > 1e-3
      let e = 100*abs(c3 - cf)/abs(cf)
    end
  end
  if e > settle_ifcm_pct
    let settle_ifcm_pct = e
    let ifcm_node = k
  end
end
let settle_det_pct = 100*abs(det_3 - det_f)/abs(det_f)
* active power from 3.6 us to the end, VDD and ITEST (the ammeter is inside VDD)
let pdd = -i(vdd)*v(vdd)
meas tran pavg avg pdd from=3.6u to=6.2u
let power_mw = 1e3*pavg
* the slicer window in the first burst (docs/cmp.md), at the comparator's
* inputs (DET after envdet's notch, THR before vos): THR over DET at rest,
* DET's mean step, its ripple and its lowest trough over THR in the burst's
* second half (FLAG high), and the hysteresis there: THR at rest less THR's
* mean in that window
meas tran thr_f avg v(xdut.thr) from=3.6u to=4.1u
meas tran det_b avg vdet from=4.25u to=4.4u
meas tran det_hi max vdet from=4.25u to=4.4u
meas tran det_lo min vdet from=4.25u to=4.4u
let dmt = v(xdut.det) - v(xdut.thr)
meas tran dmt_lo min dmt from=4.25u to=4.4u
meas tran thr_b avg v(xdut.thr) from=4.25u to=4.4u
let voff_mv = 1e3*(thr_f - det_f)
let step_mv = 1e3*(det_b - det_f)
let ripple_mv = 1e3*(det_hi - det_lo)
let trough_mv = 1e3*dmt_lo
let hyst_mv = 1e3*(thr_f - thr_b)
print edge_ns false_edges ready_us settle_lna_pct settle_ifcm_pct ifcm_node settle_det_pct power_mw voff_mv step_mv ripple_mv hyst_mv trough_mv
* a 1 ns grid of the keying, DET, THR and FLAG for the datasheet's plot
linearize v(key) v(xdut.det) v(xdut.thr) v(flag)
wrdata rx_wave.txt v(key) v(xdut.det) v(xdut.thr) v(flag)
.endc
