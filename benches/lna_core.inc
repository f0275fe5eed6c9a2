* lna_core: the circuit of the LNA benches (lna, lna_sweep), one copy. The
* including deck includes the cells (coil, iref, mixer, iffilt, ifamp; signoff
* drops those it supplies) and holds the analyses. lna + its four coils
* (Q = 10) + iref (EN high) + mixer and iffilt as its load, and the three IF
* stages behind them (review D6); 50 ohm source vs on the pin through Lg; LO
* static (LOP = vdd, LON = 0, through 50 ohm); code 8; ITEST at vdd through
* the 0 V ammeter vam; a thermometer tk for 4kT.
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

* coils (docs/lna.md)
xlg   rfin rfg coil l=6.3n
xls   src 0 coil l=1.5n
xla   d1 s2 coil l=3n
xlout lnaout itest coil l=4.3n

xiref vdd 0 en eni enb ready ibn_lna ibp_if1 ibp_if2 ibp_det ibp_cmp ibp_ifm iref
* iref outputs of the blocks not in this bench into NMOS diode loads (as the
* blocks' own diodes)
xd3 ibp_det ibp_det 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd4 ibp_cmp ibp_cmp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xlna  rfg src d1 s2 lnaout vdd 0 ibn_lna trim3 trim2 trim1 trim0 eni enb lna

vlop  lop_s 0 {vdd}
vlon  lon_s 0 0
rlop  lop_s lop 50
rlon  lon_s lon 50
xmix  lnaout lop lon mixp mixn vdd 0 eni enb ready mixer
xflt  mixp mixn ifp ifn 0 iffilt
* the IF stages as the filter's load (review D6)
* the three IF stages with the sizes the top gives them (wurx_if, cells/wurx.spice):
* the first stage's load is the middle stage
xif1  ifp ifn if1p if1n vdd 0 ibp_if1 enb ready ifamp wc=45 lrb=300 lrl=24 wcb=11
xifm  if1p if1n ifmp ifmn vdd 0 ibp_ifm enb ready ifamp wc=45 lrb=100 lrl=24 wcb=11
xif2  ifmp ifmn ifop ifon vdd 0 ibp_if2 enb ready ifamp wc=30 lrb=8 lrl=16 wcb=16
* estimated wire loads of the top-level nets, as in the top
cw_mixp mixp 0 5f  $ estimated wire load
cw_mixn mixn 0 5f  $ estimated wire load
cw_ifp  ifp 0 5f   $ estimated wire load
cw_ifn  ifn 0 5f   $ estimated wire load
cw_eni  eni 0 10f  $ estimated wire load
cw_enb  enb 0 10f  $ estimated wire load
cw_ibl  ibn_lna 0 5f $ estimated wire load
cw_if1p if1p 0 5f  $ estimated wire load
cw_if1n if1n 0 5f  $ estimated wire load
cw_ib1  ibp_if1 0 5f $ estimated wire load
cw_ib2  ibp_if2 0 5f $ estimated wire load
cw_ibm  ibp_ifm 0 5f $ estimated wire load
cw_ifmp ifmp 0 5f  $ estimated wire load
cw_ifmn ifmn 0 5f  $ estimated wire load

* thermometer for 4kT (bench only, not connected to the circuit)
btk   tk 0 v={temper}
rtk   tk 0 1k

