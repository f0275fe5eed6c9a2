* burst_meas: the short receiver benches' figures (control lines, included
* inside the .control of benches/strong.sp and benches/burst.sp after their
* run). The deck sets the list ons (each burst's on time at the pin, 50 % of
* its keying edge) and ton (the burst's length); every burst is read alike.
*   ready_v      READY at t = 0 over vdd (1 when the operating point is the
*                enabled receiver; anything else voids the figures)
*   edge_ns      the flag delay after each on and off edge, worst edge
*   false_edges  FLAG edges over the whole run beyond one for each tone edge
*   voff_mv      THR over DET at rest before the first burst (the slicer's
*                margin; as rx)
let vh = 0.5*v(vdd)[0]
let ready_v = v(xdut.ready)[0]/v(vdd)[0]
let hi = v(flag) gt vh
let n = length(hi)
let d = abs(hi[1,n-1] - hi[0,n-2])
* a count: rounded, since mean*length carries float error (-8.9e-16 seen)
let nedge = floor(mean(d)*length(d) + 0.5)
let ntone = 0
let edge_ns = 0
foreach tn $ons
  let ntone = ntone + 2
  let tf = $tn + ton
  let don = 1
  let doff = 1
  meas tran don trig at=$tn targ v(flag) val=$&vh rise=1 td=$tn
  meas tran doff trig at=$&tf targ v(flag) val=$&vh fall=1 td=$&tf
  let edge_ns = max(edge_ns, 1e9*max(don, doff))
end
let false_edges = nedge - ntone
meas tran det0 avg v(xdut.det) from=0.2u to=0.3u
meas tran thr0 avg v(xdut.thr) from=0.2u to=0.3u
let voff_mv = 1e3*(thr0 - det0)
