ripple: the ripple at the comparator's input against the hysteresis, at the sensitivity's IF level
* Short bench of docs/envdet.md (review F1), cheap enough to run over
* mismatch samples in CI. The back end as in the back bench
* (benches/back_core.inc: real iref, iffilt from a 300 ohm source per side at
* 0.26 V, wurx_if, cmp, FLAG 50 fF), enabled from the start: the transient
* starts from the operating point (READY high there, as in the model bench's
* IF deck), so nothing settles. One 20 MHz IF burst keyed on at 0.1 us with a
* 2 ns edge, IF phase 0 at the key edge, vif the peak differential IF at the
* iffilt input (2 mV: the step near the model's sensitivity, as back at
* vif = 2 mV); end at 0.4 us. Figures in the burst's second half, 0.25 to
* 0.4 us (FLAG high), the same window as back's first burst (4.25 to 4.4 us
* after the key at 4.1 us):
*  ripple_mv   DET's peak to peak (the comparator's input)
*  ripple1_mv  DETA's peak to peak (the followers' node, before the notch)
*  h_mv        THR at rest (0.05 to 0.1 us) less THR in the window
*  step_mv     DET's mean in the window less at rest
*  ripple_h    ripple_mv / h_mv, the row's figure: under 1, so that the
*              ripple cannot take DET under the falling threshold once FLAG
*              has set (review R3, E4, F1). FLAG that never rose leaves h
*              near 0: ripple_h is then printed as 1000 (fails the row).
* The limiting stage's output offset and every other mismatch are in the
* operating point; a sample is one draw of the whole back end.
.include ../cells/wurx.spice

.param vif = 0.002
.param ph = 0

vdd   vdd 0 {vdd}
ven   en 0 {vdd}
vkey  key 0 pwl(0 0 0.099u 0 0.101u 1)
bsp   sp_s 0 v = 0.26 + 0.5*{vif} * v(key) * sin(2*3.14159265358979*20e6*(time - 0.1u) + {ph})
bsn   sn_s 0 v = 0.26 - 0.5*{vif} * v(key) * sin(2*3.14159265358979*20e6*(time - 0.1u) + {ph})
rsp   sp_s srcp 300
rsn   sn_s srcn 300
.include back_core.inc
xcmp  det thr ready flag vdd 0 ibp_cmp enb cmp
cfl   flag 0 50f                             $ FLAG drives 50 fF

.save v(flag) v(det) v(thr) v(xifc.xdet.deta) v(ready)
.tran 0.2n 0.4u 0 0.2n

.control
run
meas tran det0 avg v(det) from=0.05u to=0.1u
meas tran thr0 avg v(thr) from=0.05u to=0.1u
meas tran rdy0 avg v(ready) from=0.05u to=0.1u
meas tran detb avg v(det) from=0.25u to=0.4u
meas tran detmax max v(det) from=0.25u to=0.4u
meas tran detmin min v(det) from=0.25u to=0.4u
meas tran thrb avg v(thr) from=0.25u to=0.4u
meas tran detamax max v(xifc.xdet.deta) from=0.25u to=0.4u
meas tran detamin min v(xifc.xdet.deta) from=0.25u to=0.4u
meas tran flagmin min v(flag) from=0.25u to=0.4u
let ready_v = rdy0
let voff_mv = 1e3*(thr0 - det0)
let step_mv = 1e3*(detb - det0)
let ripple_mv = 1e3*(detmax - detmin)
let ripple1_mv = 1e3*(detamax - detamin)
let h_mv = 1e3*(thr0 - thrb)
let flag_low_v = flagmin
let ripple_h = 1000
if h_mv > 0.5
  let ripple_h = ripple_mv / h_mv
end
print ready_v flag_low_v voff_mv step_mv ripple_mv ripple1_mv h_mv ripple_h
.endc
.end
