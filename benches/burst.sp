burst: the enabled receiver with the slicer offset at THR, three bursts each way (reviews C2, E4)
* The receiver as wurx with a source vos between THR and the comparator's
* THR input (as benches/rx_offset.sp), enabled from its operating point
* (benches/burst_body.inc: READY high, every coupling at its bias), LO from
* t = 0. The slicer sees its threshold lowered by vos for the first three
* bursts (a later off edge, a FLAG that stays high) and raised by vos for
* the last three (a later on edge, a missed burst): vos steps at 1.75 us
* with a 2 ns edge, 50 ns before the third burst's off edge, so that off
* edge already sees the raised threshold (the lowered half reads three on
* edges and two off edges, the raised half three on edges and four off
* edges; edge_lo_ns and edge_hi_ns below group them by burst, bursts 1 to 3
* and 4 to 6). From 0.3 us six bursts
* of 300 ns on and 300 ns off of pin_dbm at 2.43 GHz through 50 ohm, keyed
* with 2 ns edges (as rx); the run ends 0.6 us after the last burst. The rows
* set vos to the 3-sigma slicer offset of docs/cmp.md and pin_dbm to -45 dBm
* or to a corner's model sensitivity plus 1 dB.
* Figures (benches/burst_meas.inc): edge_ns (worst of the twelve edges),
* false_edges, voff_mv, ready_v; edge_lo_ns and edge_hi_ns, the worst edge of
* each half (threshold lowered, raised).
.include ../cells/wurx.spice
.param pin_dbm = -45
.param vos = 0
.param tend = 4.2u
* 10 ps largest step, as strong and rx: with the LO's trapezoid
* (benches/lo.inc) the worst edges at ss_cold's and ss_hot's sensitivity
* levels move 0.72 and 1.26 ns at 5 ps, within the 2 ns stated; with the
* pulse LO ss_hot's moved 3.0 ns and the bench ran at 5 ps
* (docs/convergence.md, docs/failures/burst-sens-step.md)
.param tmax = 10p

* wurx with the offset, in wurx's hierarchy: the die as wurx_die with vos
* between THR and the comparator, and the package as in wurx
.subckt wurx_vos VDD VSS ITEST RFIN LOP LON EN TRIM3 TRIM2 TRIM1 TRIM0 FLAG VSSD
xpkg  RFIN VDD VSS ITEST rfin_d vdd_d VSSD itest_d vssrf_d vssls_d package
xfront vdd_d VSSD vssrf_d vssls_d itest_d rfin_d LOP LON EN TRIM3 TRIM2 TRIM1 TRIM0 FLAG
+ det thr ready ibp_cmp enb ifop ifon wurx_front
vos   thrc thr pwl(0 {-vos} 1.749u {-vos} 1.751u {vos})  $ bench offset in series with THR
xcmp  det thrc ready FLAG vdd_d VSSD ibp_cmp enb cmp
.ends wurx_vos

xdut  vdd 0 itest rfin lop lon en trim3 trim2 trim1 trim0 flag vssd wurx_vos
vkey  key 0 pwl(0 0 0.299u 0 0.301u 1 0.599u 1 0.601u 0 0.899u 0 0.901u 1 1.199u 1 1.201u 0
+ 1.499u 0 1.501u 1 1.799u 1 1.801u 0 2.099u 0 2.101u 1 2.399u 1 2.401u 0
+ 2.699u 0 2.701u 1 2.999u 1 3.001u 0 3.299u 0 3.301u 1 3.599u 1 3.601u 0)
.include burst_body.inc

.option acct
.control
run
* the run's cost: timepoints, rejected points, Newton iterations, load time
* (docs/convergence.md, the CI cost table)
rusage all
set ons = ( 0.3u 0.9u 1.5u )
let ton = 0.3u
.include burst_meas.inc
let edge_lo_ns = edge_ns
let f_lo = false_edges
set ons = ( 2.1u 2.7u 3.3u )
.include burst_meas.inc
let edge_hi_ns = edge_ns
set ons = ( 0.3u 0.9u 1.5u 2.1u 2.7u 3.3u )
.include burst_meas.inc
print ready_v edge_ns edge_lo_ns edge_hi_ns false_edges voff_mv
.endc
.end
