backtrain: the IF back end through a long keyed train (40 bursts), off edges and DET's creep
* Design-note bench of docs/envdet.md (review F1): the back bench's circuit
* (benches/back_core.inc: real iref, iffilt from 300 ohm a side at 0.26 V,
* wurx_if, cmp, FLAG 50 fF), EN at 0.1 us, and from 4.1 us forty bursts of
* 300 ns on, 300 ns off of a 20 MHz IF, the specification's keying, at one IF
* phase (ph) at every key edge: 300 ns is six IF periods, so every burst
* starts and ends alike, the case where what a burst leaves behind adds up
* from burst to burst. End at 28.3 us. vif: peak differential IF at the
* iffilt input (0.84 V: about -10 dBm).
* Figures:
*  off_first_ns  flag delay after the first burst's off edge
*  off_last_ns   after the last (fortieth) burst's off edge
*  edge_ns       worst flag delay after any of the 80 key edges
*  false_edges   FLAG edges beyond two a burst over the whole run
*  creep_mv      DET's mean in the 50 ns before the last burst less before
*                the first (DET's rest moved by the train)
*  gap_first_mv  THR - DET, mean over the 50 ns before the first burst
*  gap_last_mv   the same before the last burst: FLAG falls only where DET
*                comes under THR - h, so this less h is the margin left for
*                the slicer's offset after the train
* A FLAG that does not follow an edge leaves the measure's sentinel, 1 s,
* which prints as 1e9 ns.
.include ../cells/wurx.spice

.param vif = 0.84
.param ph = 0

vdd   vdd 0 {vdd}
ven   en_s 0 pwl(0 0 100n 0 101n {vdd})
ren   en_s en 100
vkey  key 0 pwl(0 0 4.099u 0 4.101u 1 4.399u 1 4.401u 0 4.699u 0 4.701u 1 4.999u 1 5.001u 0
+ 5.299u 0 5.301u 1 5.599u 1 5.601u 0 5.899u 0 5.901u 1 6.199u 1 6.201u 0
+ 6.499u 0 6.501u 1 6.799u 1 6.801u 0 7.099u 0 7.101u 1 7.399u 1 7.401u 0
+ 7.699u 0 7.701u 1 7.999u 1 8.001u 0 8.299u 0 8.301u 1 8.599u 1 8.601u 0
+ 8.899u 0 8.901u 1 9.199u 1 9.201u 0 9.499u 0 9.501u 1 9.799u 1 9.801u 0
+ 10.099u 0 10.101u 1 10.399u 1 10.401u 0 10.699u 0 10.701u 1 10.999u 1 11.001u 0
+ 11.299u 0 11.301u 1 11.599u 1 11.601u 0 11.899u 0 11.901u 1 12.199u 1 12.201u 0
+ 12.499u 0 12.501u 1 12.799u 1 12.801u 0 13.099u 0 13.101u 1 13.399u 1 13.401u 0
+ 13.699u 0 13.701u 1 13.999u 1 14.001u 0 14.299u 0 14.301u 1 14.599u 1 14.601u 0
+ 14.899u 0 14.901u 1 15.199u 1 15.201u 0 15.499u 0 15.501u 1 15.799u 1 15.801u 0
+ 16.099u 0 16.101u 1 16.399u 1 16.401u 0 16.699u 0 16.701u 1 16.999u 1 17.001u 0
+ 17.299u 0 17.301u 1 17.599u 1 17.601u 0 17.899u 0 17.901u 1 18.199u 1 18.201u 0
+ 18.499u 0 18.501u 1 18.799u 1 18.801u 0 19.099u 0 19.101u 1 19.399u 1 19.401u 0
+ 19.699u 0 19.701u 1 19.999u 1 20.001u 0 20.299u 0 20.301u 1 20.599u 1 20.601u 0
+ 20.899u 0 20.901u 1 21.199u 1 21.201u 0 21.499u 0 21.501u 1 21.799u 1 21.801u 0
+ 22.099u 0 22.101u 1 22.399u 1 22.401u 0 22.699u 0 22.701u 1 22.999u 1 23.001u 0
+ 23.299u 0 23.301u 1 23.599u 1 23.601u 0 23.899u 0 23.901u 1 24.199u 1 24.201u 0
+ 24.499u 0 24.501u 1 24.799u 1 24.801u 0 25.099u 0 25.101u 1 25.399u 1 25.401u 0
+ 25.699u 0 25.701u 1 25.999u 1 26.001u 0 26.299u 0 26.301u 1 26.599u 1 26.601u 0
+ 26.899u 0 26.901u 1 27.199u 1 27.201u 0 27.499u 0 27.501u 1 27.799u 1 27.801u 0)
bsp   sp_s 0 v = 0.26 + 0.5*{vif} * v(key) * sin(2*3.14159265358979*20e6*time + {ph})
bsn   sn_s 0 v = 0.26 - 0.5*{vif} * v(key) * sin(2*3.14159265358979*20e6*time + {ph})
rsp   sp_s srcp 300
rsn   sn_s srcn 300
.include back_core.inc
xcmp  det thr ready flag vdd 0 ibp_cmp enb cmp
cfl   flag 0 50f                             $ FLAG drives 50 fF

.save v(vdd) v(flag) v(det) v(thr)
.tran 0.2n 28.3u 0 0.2n

.control
run
let vh = 0.5*v(vdd)[0]
let hi = v(flag) gt vh
let n = length(hi)
let d = abs(hi[1,n-1] - hi[0,n-2])
let false_edges = mean(d)*length(d) - 80
let edge_s = 0
let k = 0
while k < 40
  let ton = 4.1e-6 + k*0.6e-6
  let toff = ton + 0.3e-6
  let don = 1
  let doff = 1
  meas tran don trig at=$&ton targ v(flag) val=$&vh rise=1 td=$&ton
  meas tran doff trig at=$&toff targ v(flag) val=$&vh fall=1 td=$&toff
  if k = 0
    let off_first_ns = 1e9*doff
  end
  let off_last_ns = 1e9*doff
  let edge_s = max(edge_s, max(don, doff))
  let k = k + 1
end
let edge_ns = 1e9*edge_s
meas tran detf avg v(det) from=4.05u to=4.1u
meas tran detl avg v(det) from=27.45u to=27.50u
meas tran thrf avg v(thr) from=4.05u to=4.1u
meas tran thrl avg v(thr) from=27.45u to=27.50u
let creep_mv = 1e3*(detl - detf)
let gap_first_mv = 1e3*(thrf - detf)
let gap_last_mv = 1e3*(thrl - detl)
print off_first_ns off_last_ns edge_ns false_edges creep_mv gap_first_mv gap_last_mv
.endc
.end
