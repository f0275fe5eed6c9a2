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

* wurx with the offset, in wurx's hierarchy (the probes of benches/if_nodes.inc
* name xdut.xdie.xfront): the die as wurx_die with vos between THR and the
* comparator, and the package as in wurx
.subckt wurx_die_vos VDD VSS VSSRF VSSLS ITEST RFIN LOP LON EN TRIM3 TRIM2 TRIM1 TRIM0 FLAG
+ DET THR READY IFOP IFON
xfront VDD VSS VSSRF VSSLS ITEST RFIN LOP LON EN TRIM3 TRIM2 TRIM1 TRIM0 FLAG DET THR READY
+ ibp_cmp enb IFOP IFON wurx_front
vos   thrc THR {vos}                         $ bench offset in series with THR
xcmp  DET thrc READY FLAG VDD VSS ibp_cmp enb cmp
.ends wurx_die_vos

.subckt wurx_vos VDD VSS ITEST RFIN LOP LON EN TRIM3 TRIM2 TRIM1 TRIM0 FLAG VSSD
xpkg  RFIN VDD VSS ITEST rfin_d vdd_d VSSD itest_d vssrf_d vssls_d package
xdie  vdd_d VSSD vssrf_d vssls_d itest_d rfin_d LOP LON EN TRIM3 TRIM2 TRIM1 TRIM0 FLAG
+ det thr ready ifop ifon wurx_die_vos
.ends wurx_vos

xdut  vdd 0 itest rfin lop lon en trim3 trim2 trim1 trim0 flag vssd wurx_vos
.include lo.inc
xlo   lop lon vssd lo
.include rx_body.inc
.end
