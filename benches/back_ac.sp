back_ac: small-signal gain and band of the three IF stages, and the detector's offset at rest
* Block bench of docs/ifamp.md and docs/envdet.md. The back end as in the
* back bench (benches/back_core.inc: iref, iffilt from a 300 ohm source per
* side, ifamp x3, envdet, cmp, FLAG 50 fF), enabled from the start. A
* differential AC drive at the iffilt input; gains from the iffilt output
* (the first ifamp's input) at 20 MHz, corners of each stage at 3 dB under
* its own peak. The operating point gives the detector's rest levels.
.include ../cells/wurx.spice


vdd   vdd 0 {vdd}
ven   en 0 {vdd}
vsp   srcp_s 0 dc 0.26 ac 0.5
vsn   srcn_s 0 dc 0.26 ac 0.5 180
rsp   srcp_s srcp 300
rsn   srcn_s srcn 300
.include back_core.inc
xcmp  det thr ready flag vdd 0 ibp_cmp enb cmp
cfl   flag 0 50f                             $ FLAG drives 50 fF

.control
op
let voff_mv = 1e3*(v(thr) - v(det))
let det_v = v(det)
let ifo_cm_v = 0.5*(v(ifop) + v(ifon))
let ifo_dc_mv = 1e3*(v(ifop) - v(ifon))
let ready_v = v(ready)
let flag_v = v(flag)
let ibp_if_v = v(ibp_if1)
let idd_ua = -1e6*i(vdd)
print voff_mv det_v ifo_cm_v ifo_dc_mv ready_v flag_v ibp_if_v idd_ua
ac dec 40 10k 1g
let vin = v(ifp) - v(ifn)
let v1 = v(xifc.if1p) - v(xifc.if1n)
let vm = v(xifc.ifmp) - v(xifc.ifmn)
let v2 = v(ifop) - v(ifon)
let g1 = db(v1) - db(vin)
let gm = db(vm) - db(v1)
let g2 = db(v2) - db(vm)
let gt = db(v2) - db(vin)
meas ac g1_db find g1 at=20e6
meas ac gm_db find gm at=20e6
meas ac g2_db find g2 at=20e6
meas ac gt_db find gt at=20e6
meas ac g1pk max g1
meas ac gmpk max gm
meas ac g2pk max g2
let t1 = g1pk - 3
let tm = gmpk - 3
let t2 = g2pk - 3
meas ac hp1 when g1=$&t1 rise=1
meas ac bw1 when g1=$&t1 fall=1
meas ac hpm when gm=$&tm rise=1
meas ac bwm when gm=$&tm fall=1
meas ac hp2 when g2=$&t2 rise=1
meas ac bw2 when g2=$&t2 fall=1
let hp1_mhz = hp1/1e6
let bw1_mhz = bw1/1e6
let hpm_mhz = hpm/1e6
let bwm_mhz = bwm/1e6
let hp2_mhz = hp2/1e6
let bw2_mhz = bw2/1e6
* the first ifamp's input admittance per side at 20 MHz, as iffilt's load
let yin = (i(vsp)) / (v(ifp) - 0)
print g1_db gm_db g2_db gt_db hp1_mhz bw1_mhz hpm_mhz bwm_mhz hp2_mhz bw2_mhz
.endc
.end
