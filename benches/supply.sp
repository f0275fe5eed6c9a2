supply: READY re-armed by the supply with EN tied high (review D2)
* The whole wurx with EN tied to VDD through 10 kohm (EN strapped high on the
* board), the LO static (LOP and LON through 50 ohm to VSS), no tone (RFIN
* through 50 ohm to VSS), code 8 (TRIM3 strapped to VDD), ITEST tied to VDD.
* VDD: 0 at first, ramped 0 -> vdd from 0.1 to 0.4 us, held, then dipped
* vdd -> vdip (1.0 V) from 8.0 to 8.1 us, held at vdip for 1 us, and back to
* vdd from 9.1 to 9.2 us, held to the end. vdip is a parameter: the rows use
* 1.0 V, below every falling trip; dips between the falling trip (1.13 to
* 1.37 V) and 1.62 V are run with --at vdip=... (review E6, docs/iref.md).
* Edges: those of a duty-cycled supply switch, a PMOS load switch closing onto
* the receiver's rail (0.3 us for the whole step, 0.1 us for a 0.6 to 1 V
* return; a brown-out of the upstream supply for the dip). What the design
* guarantees (docs/iref.md): READY 2 to 3 us after the supply-good detector
* has seen VDD above its rising trip (below 1.62 V at every corner), the
* timer held precharged meanwhile and for a settle time tf after it. That is
* 2 to 3 us after VDD reaches 1.62 V only when VDD climbs from the trip to
* its final value well within tf, as on these edges. On a slow ramp no such
* promise can be kept without a trip at 1.62 V itself (which a spread trip
* cannot sit at and still pass 1.62 V at every corner); the second part of
* the bench shows what happens there instead.
* Slow ramp (reported, no row): the cell iref alone (startup bench's loads),
* its own supply VDDS ramped 0 -> vdd over 20 us with EN tied high.
* Figures:
*  flag_edges     FLAG crossings of vdd/2 over the whole run (must be 0)
*  ready_ramp_us  VDD crossing 1.619 V (1.62 V less 1 mV, so that a run at
*                 vdd = 1.62 sees the crossing) on the ramp to READY at vdd/2
*  ready_dip_us   VDD back above 1.62 V after the dip to READY rising again
*  slow_trip_v    slow ramp: VDDS when the supply-good flag (iref node GG)
*                 falls through VDDS/2 (the detector's rising trip)
*  slow_ready_v   slow ramp: VDDS when READY rises through VDDS/2
*  slow_ready_us  slow ramp: READY rising, less the supply-good trip, in us
*  dip_ready_v    READY's lowest level from 8.0 to 9.2 us (the dip), in V: near
*                 0 when the dip reset the timer, near vdip when it did not
* READY must fall during the dip: its re-arming edge is its first rise after
* its first fall from 8 us on, and must come after VDD is back above 1.62 V.
* A failed measure leaves a sentinel (-1) that prints 1000 us, failing both rows.
.include ../cells/wurx.spice

.param tup = 0.1u
.param vdip = 1.0
vdd   vdd 0 pwl(0 0 {tup} 0 {tup+0.3u} {vdd} 8u {vdd} 8.1u {vdip} 9.1u {vdip} 9.2u {vdd} 14u {vdd})
vmi   vdd itest 0
ren   vdd en 10k
rt3   vdd trim3 10k
vt2   trim2 0 0
vt1   trim1 0 0
vt0   trim0 0 0
rlop  lop 0 50
rlon  lon 0 50
rrf   rfin 0 50
xdut  vdd 0 itest rfin lop lon en trim3 trim2 trim1 trim0 flag vssd wurx
cfl   flag 0 50f

* ---- slow ramp: iref alone, VDDS 0 -> vdd over 20 us, EN tied high
vdds  vdds 0 pwl(0 0 20u {vdd})
rens  vdds ens 10k
xsl   vdds 0 ens enis enbs rdys ibns ip1s ip2s ip3s ip4s ip5s iref
xlns  ibns ibns vdds vdds sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xl1s  ip1s ip1s 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xl2s  ip2s ip2s 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xl3s  ip3s ip3s 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xl4s  ip4s ip4s 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xl5s  ip5s ip5s 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
cenis enis 0 200f
cenbs enbs 0 200f
crdys rdys 0 20f

.csparam vddc = {vdd}
.option reltol=1e-4 method=gear
.control
save v(vdd) v(flag) v(xdut.ready) v(vdds) v(rdys) v(xsl.gg)
tran 2n 24u 0 10n
let half = vddc / 2
* FLAG edges over the whole run
let hi = v(flag) gt half
let n = length(hi)
let d = abs(hi[1,n-1] - hi[0,n-2])
let flag_edges = mean(d)*length(d)
* sentinels
let tv1 = -1
let tr1 = -1
let tv2 = -1
let tr2 = -1
meas tran tv1 when v(vdd)=1.619 rise=1
meas tran tr1 when v(xdut.ready)=$&half rise=1
meas tran tv2 when v(vdd)=1.619 rise=2
* READY's re-arming edge: its first rise through half the instantaneous VDD
* after it fell through it in the dip. A rise through a fixed vdd/2 counted
* from t = 0 (rise=2) also took READY sagging to 0.978 V at a 1.0 V dip, the
* fixed threshold 0.99 V (x_ss_cold_hv), and coming back before the detector
* tripped (docs/failures/supply-dip-ready-sag.md).
let tf2 = -1
meas tran tf2 when v(xdut.ready)=v(vdd)/2 fall=1 td=8u
if tf2 > 0
  meas tran tr2 when v(xdut.ready)=v(vdd)/2 rise=1 td=$&tf2
end
let ready_ramp_us = 1000
let ready_dip_us = 1000
if tv1 > 0
  if tr1 > 0
    let ready_ramp_us = (tr1 - tv1) * 1e6
  end
end
if tv2 > 0
  if tr2 > 0
    let ready_dip_us = (tr2 - tv2) * 1e6
  end
end
if tf2 <= 0
  echo "supply: READY did not fall in the dip"
end
if tr2 <= 0
  echo "supply: READY did not rise a second time (not reset by the dip, or not re-armed)"
end
* READY must not rise before the dip's return (a READY that stayed high through the dip)
if tr2 > 0
  if tr2 < tv2
    let ready_dip_us = 1000
    echo "supply: READY rose before VDD was back"
  end
end
* slow ramp, half of the instantaneous VDDS
let ts1 = -1
let ts2 = -1
let vs1 = -1
let vs2 = -1
meas tran ts1 when v(xsl.gg)=v(vdds)/2 fall=1 from=1u
meas tran vs1 find v(vdds) when v(xsl.gg)=v(vdds)/2 fall=1 from=1u
meas tran ts2 when v(rdys)=v(vdds)/2 rise=1 from=1u
meas tran vs2 find v(vdds) when v(rdys)=v(vdds)/2 rise=1 from=1u
let slow_trip_v = 1000
let slow_ready_v = 1000
let slow_ready_us = 1000
if ts1 > 0
  let slow_trip_v = vs1
end
if ts2 > 0
  let slow_ready_v = vs2
  if ts1 > 0
    let slow_ready_us = (ts2 - ts1) * 1e6
  end
end
let dip_ready_v = -1
meas tran dip_ready_v min v(xdut.ready) from=8u to=9.2u
echo "dip_ready_v = $&dip_ready_v"
echo "flag_edges = $&flag_edges"
echo "ready_ramp_us = $&ready_ramp_us"
echo "ready_dip_us = $&ready_dip_us"
echo "slow_trip_v = $&slow_trip_v"
echo "slow_ready_v = $&slow_ready_v"
echo "slow_ready_us = $&slow_ready_us"
.endc
.end
