lna_op: the LNA design note's operating point (schematic)
* The circuit of bench lna (lna + coils + iref + mixer + iffilt + both
* ifamps, 50 ohm on the pin, LO static, code 8, ITEST at vdd), for the
* figures of docs/lna.md that bench lna does not print. Run with
* --schematic (device parameters are read by their schematic names):
*   make notes (signoff sim signoff/notes/wurx-notes.toml lna_op --schematic)
* Prints: id1_ma, gm1_ms, cgg1_ff, cgs1_ff, vds1_v, gm2_ms and vg2_v (M2's
* bias gate). Zin and the gain to OUT are printed by bench lna.
.include ../cells/coil.spice

vdd   vdd 0 {vdd}
vit   itest_s 0 {vdd}
vam   itest_s itest 0
ven   en 0 {vdd}
vt3   trim3 0 {vdd}
vt2   trim2 0 0
vt1   trim1 0 0
vt0   trim0 0 0
vs    rf_s 0 dc 0
rs    rf_s rfin 50
xlg   rfin rfg coil l=6.3n
xls   src 0 coil l=1.5n
xla   d1 s2 coil l=3n
xlout lnaout itest coil l=4.3n
xiref vdd 0 en eni enb ready ibn_lna ibp_if1 ibp_if2 ibp_det ibp_cmp ibp_ifm iref
xd3 ibp_det ibp_det 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd4 ibp_cmp ibp_cmp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlna  rfg src d1 s2 lnaout vdd 0 ibn_lna trim3 trim2 trim1 trim0 eni enb lna
vlop  lop_s 0 {vdd}
vlon  lon_s 0 0
rlop  lop_s lop 50
rlon  lon_s lon 50
xmix  lnaout lop lon mixp mixn vdd 0 eni enb ready mixer
xflt  mixp mixn ifp ifn 0 iffilt
* the three IF stages with the sizes the top gives them (wurx_if, cells/wurx.spice):
* the first stage's load is the middle stage
xif1  ifp ifn if1p if1n vdd 0 ibp_if1 enb ready ifamp wc=45 lrb=300 lrl=24 wcb=11
xifm  if1p if1n ifmp ifmn vdd 0 ibp_ifm enb ready ifamp wc=45 lrb=100 lrl=24 wcb=11
xif2  ifmp ifmn ifop ifon vdd 0 ibp_if2 enb ready ifamp wc=30 lrb=8 lrl=16 wcb=16
cw_mixp mixp 0 5f  $ estimated wire load, as in the top
cw_mixn mixn 0 5f  $ estimated wire load, as in the top
cw_ifp  ifp 0 5f   $ estimated wire load, as in the top
cw_ifn  ifn 0 5f   $ estimated wire load, as in the top
cw_eni  eni 0 10f  $ estimated wire load, as in the top
cw_enb  enb 0 10f  $ estimated wire load, as in the top
cw_ibl  ibn_lna 0 5f $ estimated wire load, as in the top

.control
op
let id1_ma = i(vam)*1000
let gm1_ms = @m.xlna.xm1.msky130_fd_pr__nfet_01v8[gm]*1000
let cgg1_ff = @m.xlna.xm1.msky130_fd_pr__nfet_01v8[cgg]*1e15
let cgs1_ff = -@m.xlna.xm1.msky130_fd_pr__nfet_01v8[cgs]*1e15
let vds1_v = v(d1) - v(src)
let gm2_ms = @m.xlna.xm2.msky130_fd_pr__nfet_01v8[gm]*1000
let vg2_v = v(xlna.g2)
print id1_ma gm1_ms cgg1_ff cgs1_ff vds1_v gm2_ms vg2_v
.endc
.end
