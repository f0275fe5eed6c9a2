* lna_core: the circuit of the LNA benches (lna, lna_sweep), one copy. The
* including deck includes the cells (coil, iref, mixer, iffilt, ifamp; signoff
* drops those it supplies) and cells/wurx.spice (the package and lna_rf, the
* lna with its on-chip spirals, Q = 10) and holds the analyses. The package
* (review E2) between the board (node 0, vdd, the 50 ohm source at rfin,
* itest) and the die's pads (vdd_d, vss_d, vssrf_d, itest_d, rfin_d) with
* the die's own decoupling (die_decap); iref (EN high) + mixer and iffilt as
* the LNA's load, and the three IF stages behind them (review D6), all on the
* die's supply; 50 ohm source vs on the pin; LO static (LOP = vdd, LON = 0,
* through 50 ohm); code 8; ITEST at vdd through the 0 V ammeter vam; a
* thermometer tk for 4kT. lbrf and lbls (each VSSRF and VSSLS bond) are
* bench parameters.
.param lbrf = 1n
.param lbls = 1n
vdd   vdd 0 {vdd}
vit   itest_s 0 {vdd}
vam   itest_s itest 0
ven   en 0 {vdd}
vt3   trim3 0 {vdd}
vt2   trim2 0 0
vt1   trim1 0 0
vt0   trim0 0 0
vs    rf_s 0 dc 0 ac 1
rs    rf_s rfin 50

* the package: board pins to the die's pads
xpkg  rfin vdd 0 itest rfin_d vdd_d vss_d itest_d vssrf_d vssls_d package lbrf={lbrf} lbls={lbls}
xdec  vdd_d vss_d itest_d vssrf_d die_decap

xiref vdd_d vss_d en eni enb ready ibn_lna ibp_if1 ibp_if2 ibp_det ibp_cmp ibp_ifm iref
* iref outputs of the blocks not in this bench into NMOS diode loads (as the
* blocks' own diodes)
xd3 ibp_det ibp_det vss_d vss_d sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd4 ibp_cmp ibp_cmp vss_d vss_d sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xlnarf rfin_d lnaout vdd_d vssrf_d vssls_d itest_d ibn_lna trim3 trim2 trim1 trim0 eni enb lna_rf

vlop  lop_s 0 {vdd}
vlon  lon_s 0 0
rlop  lop_s lop 50
rlon  lon_s lon 50
xmix  lnaout lop lon mixp mixn vdd_d vss_d eni enb ready mixer
xflt  mixp mixn ifp ifn vss_d iffilt
* the IF stages as the filter's load (review D6)
* the three IF stages with the sizes the top gives them (wurx_if, cells/wurx.spice):
* the first stage's load is the middle stage
xif1  ifp ifn if1p if1n vdd_d vss_d ibp_if1 enb ready ifamp wc=45 lrb=300 lrl=24 wcb=11
xifm  if1p if1n ifmp ifmn vdd_d vss_d ibp_ifm enb ready ifamp wc=45 lrb=100 lrl=24 wcb=11 lp=0.25
xif2  ifmp ifmn ifop ifon vdd_d vss_d ibp_if2 enb ready ifamp wc=30 lrb=8 lrl=16 wcb=16 wsw=1
* estimated wire loads of the top-level nets, as in the top
cw_mixp mixp vss_d 5f  $ estimated wire load
cw_mixn mixn vss_d 5f  $ estimated wire load
cw_ifp  ifp vss_d 5f   $ estimated wire load
cw_ifn  ifn vss_d 5f   $ estimated wire load
cw_eni  eni vss_d 10f  $ estimated wire load
cw_enb  enb vss_d 10f  $ estimated wire load
cw_ibl  ibn_lna vss_d 5f $ estimated wire load
cw_if1p if1p vss_d 5f  $ estimated wire load
cw_if1n if1n vss_d 5f  $ estimated wire load
cw_ib1  ibp_if1 vss_d 5f $ estimated wire load
cw_ib2  ibp_if2 vss_d 5f $ estimated wire load
cw_ibm  ibp_ifm vss_d 5f $ estimated wire load
cw_ifmp ifmp vss_d 5f  $ estimated wire load
cw_ifmn ifmn vss_d 5f  $ estimated wire load

* thermometer for 4kT (bench only, not connected to the circuit)
btk   tk 0 v={temper}
rtk   tk 0 1k

