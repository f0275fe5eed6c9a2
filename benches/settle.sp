settle: the IF chain's common mode from enable to 20 us, static LO (review E3)
* The whole wurx (the rx bench's circuit) with both mixer switches on (LOP and
* LON at vdd through 50 ohm), no tone (RFIN through 50 ohm to VSS), code 8,
* ITEST tied to VDD; EN rises at 0.1 us with a 1 ns edge through 100 ohm, as
* in rx. Steps up to 10 ns (no RF, no LO edges): a cheap run to 20 us; at
* 50 ns the release at READY was stepped over and the 3.1 us figure moved by
* 0.8 points (tt).
* Probes: the common mode of every IF pair (benches/if_nodes.inc, numbered
* 1 to 8 in the chain's order).
* Figures:
*  if_settle_pct   worst over the eight nodes of |v(3.1 us) - v(20 us)| /
*                  |v(20 us)| x 100: 3 us after enable against the value
*                  16.9 us later
*  if_settle_node  the node that gives it (1 mixer outputs, 2 filter outputs,
*                  3 first stage's gates, 4 its outputs, 5 middle stage's
*                  gates, 6 its outputs, 7 last stage's gates, 8 IFO)
*  ready_us        EN (100.5 ns) to READY at vdd/2, for the record
* A failed measure leaves a sentinel that prints 100 (fails the row).
.include ../cells/wurx.spice

vdd   vdd 0 {vdd}
vmi   vdd itest 0
ven   en_s 0 pwl(0 0 100n 0 101n {vdd})
ren   en_s en 100
vt3   trim3 0 {vdd}
vt2   trim2 0 0
vt1   trim1 0 0
vt0   trim0 0 0
rlop  vdd lop 50
rlon  vdd lon 50
rrf   rfin 0 50
xdut  vdd 0 itest rfin lop lon en trim3 trim2 trim1 trim0 flag vssd wurx
cfl   flag 0 50f
.include if_nodes.inc
.save v(xdut.ready)

.csparam vddc = {vdd}
.control
tran 5n 20u 0 10n
let half = vddc / 2
let worst = 100
let node = 0
let k = 0
let ok = 1
foreach nd cm_mix cm_flt cm_g1 cm_o1 cm_gm cm_om cm_g2 cm_ifo
  let k = k + 1
  let v3 = -1e30
  let vf = -1e30
  meas tran v3 find v($nd) at=3.1u
  meas tran vf find v($nd) at=20u
  if v3 < -1e29
    let ok = 0
  end
  if vf < -1e29
    let ok = 0
  end
  let e = 100
  if abs(vf) > 1e-3
    let e = 100*abs(v3 - vf)/abs(vf)
  end
  echo "settle: node $&k $nd at 3.1 us $&v3 V, at 20 us $&vf V, error $&e %"
  if k = 1
    let worst = e
    let node = 1
  end
  if e > worst
    let worst = e
    let node = k
  end
end
if ok = 0
  echo "settle: a measure failed (sentinel left)"
  let worst = 100
end
let tr = -1
meas tran tr when v(xdut.ready)=$&half rise=1
let ready_us = 1000
if tr > 0
  let ready_us = (tr - 100.5n)*1e6
end
echo "if_settle_pct = $&worst"
echo "if_settle_node = $&node"
echo "ready_us = $&ready_us"
.endc
.end
