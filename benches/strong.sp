strong: the enabled receiver, three keyed bursts of a strong tone (review D1)
* wurx (the product top) enabled from its operating point (benches/
* burst_body.inc: READY high, every coupling at its bias), LO from t = 0;
* from 0.3 us three bursts of 300 ns on and 300 ns off of pin_dbm (-10 dBm)
* at 2.43 GHz through 50 ohm, keyed with 2 ns edges (as rx); the run ends
* 0.6 us after the last burst. The strong tone's residue on the AC
* couplings is what the off edges see (docs/failures/ifamp-strong-tone-recovery.md).
* Figures (benches/burst_meas.inc): edge_ns, false_edges, voff_mv, ready_v.
.include ../cells/wurx.spice
.param pin_dbm = -10
.param tend = 2.4u
.param tmax = 10p                              $ largest step: converged at 10 ps (docs/convergence.md)

xdut  vdd 0 itest rfin lop lon en trim3 trim2 trim1 trim0 flag vssd wurx
vkey  key 0 pwl(0 0 0.299u 0 0.301u 1 0.599u 1 0.601u 0 0.899u 0 0.901u 1 1.199u 1 1.201u 0
+ 1.499u 0 1.501u 1 1.799u 1 1.801u 0)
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
print ready_v edge_ns false_edges voff_mv
.endc
.end
