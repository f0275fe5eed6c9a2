lna_op: the LNA design note's operating point (schematic)
* The circuit of bench lna (benches/lna_core.inc: the package, the die's
* decoupling, lna_rf with its on-chip spirals, iref, mixer, iffilt and the
* three IF stages, 50 ohm on the pin, LO static, code 8, ITEST at vdd on the
* board), for the figures of docs/lna.md that bench lna does not print. Run
* with --schematic (device parameters are read by their schematic names):
*   make notes (signoff sim signoff/notes/wurx-notes.toml lna_op --schematic)
* Prints: id1_ma, gm1_ms, cgg1_ff, cgs1_ff, vds1_v, gm2_ms and vg2_v (M2's
* bias gate, against the die's VSSRF). Zin and the gain to OUT are printed by
* bench lna.
.include ../cells/wurx.spice
* the neighbours, for a configuration that lists only the lna; where they are
* listed cells signoff supplies its own copies
.include ../cells/iref.spice
.include ../cells/mixer.spice
.include ../cells/iffilt.spice
.include ../cells/ifamp.spice

.include lna_core.inc
.control
op
let id1_ma = i(vam)*1000
let gm1_ms = @m.xlnarf.xlna.xm1.msky130_fd_pr__nfet_01v8[gm]*1000
let cgg1_ff = @m.xlnarf.xlna.xm1.msky130_fd_pr__nfet_01v8[cgg]*1e15
let cgs1_ff = -@m.xlnarf.xlna.xm1.msky130_fd_pr__nfet_01v8[cgs]*1e15
let vds1_v = v(xlnarf.d1) - v(xlnarf.src)
let gm2_ms = @m.xlnarf.xlna.xm2.msky130_fd_pr__nfet_01v8[gm]*1000
let vg2_v = v(xlnarf.xlna.g2) - v(vssrf_d)
print id1_ma gm1_ms cgg1_ff cgs1_ff vds1_v gm2_ms vg2_v
.endc
.end
