rx_offset: the rx bench with a slicer offset vos in series with THR (review C2)
* The receiver as in wurx (cells/wurx.spice: wurx = package + wurx_die,
* wurx_die = wurx_front + cmp) with a DC source vos between THR and the
* comparator's THR input, so the slicer sees a
* threshold moved by vos: positive vos raises it (a later on edge, a missed
* burst), negative lowers it (a later off edge, a FLAG that stays high). The
* row applies the 3-sigma slicer offset of docs/cmp.md in each direction.
* Stimulus, probes and figures as rx (benches/rx_body.inc), -45 dBm.
.include ../cells/wurx.spice
.param vos = 0

* wurx with the offset: the package, the front and the comparator as in wurx
* and wurx_die, and vos (the die's pad nets named as in wurx)
.subckt wurx_vos VDD VSS ITEST RFIN LOP LON EN TRIM3 TRIM2 TRIM1 TRIM0 FLAG
xpkg  RFIN VDD VSS ITEST rfin_d vdd_d vss_d itest_d vssrf_d vssls_d package
xfront vdd_d vss_d vssrf_d vssls_d itest_d rfin_d LOP LON EN TRIM3 TRIM2 TRIM1 TRIM0 FLAG
+ det thr ready ibp_cmp enb ifop ifon wurx_front
vos   thrc thr {vos}                         $ bench offset in series with THR
xcmp  det thrc ready FLAG vdd_d vss_d ibp_cmp enb cmp
.ends wurx_vos

xdut  vdd 0 itest rfin lop lon en trim3 trim2 trim1 trim0 flag wurx_vos
.include rx_body.inc
.end
