mixer: conversion gain of the mixer and its filter, RF node to the held IF at 20 MHz
* The drawn mixer between its real neighbours, as schematics: in front the
* package (cells/package.spice) with the die's decoupling and lna_rf (the lna
* with its on-chip spirals, Q = 10; cells/wurx.spice) biased by iref, all
* on the die's supply, a -70 dBm 2.43 GHz tone at
* the pin through 50 ohm (linear); behind it iffilt, loaded by the first
* ifamp stage (its input: AC coupling and pair), itself loaded by the second,
* both biased by iref.
* LO 2.45 GHz square, 0..vdd, through 50 ohm with 50 ps edges (benches/lo_pulse.inc,
* lo.inc's waveform as pulse sources: the RF node's reading needs their
* breakpoints). Code 8,
* enabled from the start (operating point first, so the bias is settled).
* gain_db: amplitude of v(ifp)-v(ifn) (the filter outputs, the ifamp input)
* at 20 MHz against v(lnaout) (the mixer's RF pin) at 2.43 GHz, each by a
* single-bin Fourier integral over the same 200 ns window, 0.2 to 0.4 us
* (4 IF cycles, 486 RF cycles: whole cycles of both). The LO
* has both switches on at the operating point, so the held IF nodes and the
* ifamp's input coupling start balanced and the window need not wait for its
* RB*Cc (it waited until 1.0 us behind an LO that started with one switch
* on; the two against each other at every corner: docs/convergence.md).
.include ../cells/wurx.spice
.include ../cells/lna.spice
.include ../cells/iref.spice
.include ../cells/iffilt.spice
.include ../cells/ifamp.spice
.include lo_pulse.inc
xlo   lop lon vss_d lo
.param vrf = {2*sqrt(2*50*10**(-70/10)*1e-3)}

vdd   vdd 0 {vdd}
ven   en 0 {vdd}
vt3   trim3 0 {vdd}
vt2   trim2 0 0
vt1   trim1 0 0
vt0   trim0 0 0
vrf   rf_s 0 sin(0 {vrf} 2.43e9)
rs    rf_s rfin 50

* the package; ITEST tied to VDD on the board (in use)
xpkg  rfin vdd 0 vdd rfin_d vdd_d vss_d itest_d vssrf_d vssls_d package
xdec  vdd_d vss_d itest_d vssrf_d die_decap

xiref vdd_d vss_d en eni enb ready ibn_lna ibp_if1 ibp_if2 ibp_det ibp_cmp ibp_ifm iref
* unused iref outputs into NMOS diode loads (as the blocks' own diodes)
xd3 ibp_det ibp_det vss_d vss_d sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd4 ibp_cmp ibp_cmp vss_d vss_d sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xlnarf rfin_d lnaout vdd_d vssrf_d vssls_d itest_d ibn_lna trim3 trim2 trim1 trim0 eni enb lna_rf
xmix  lnaout lop lon mixp mixn vdd_d vss_d eni enb ready mixer
xflt  mixp mixn ifp ifn vss_d iffilt
* the three IF stages with the sizes the top gives them (wurx_if, cells/wurx.spice):
* the first stage's load is the middle stage
xif1  ifp ifn if1p if1n vdd_d vss_d ibp_if1 enb ready ifamp wc=45 lrb=300 lrl=24 wcb=11
xifm  if1p if1n ifmp ifmn vdd_d vss_d ibp_ifm enb ready ifamp wc=45 lrb=100 lrl=24 wcb=11 lp=0.25
xif2  ifmp ifmn ifop ifon vdd_d vss_d ibp_if2 enb ready ifamp wc=30 lrb=8 lrl=16 wcb=16 wsw=1

.save v(lnaout) v(ifp) v(ifn)
* 10 ps steps at most (docs/convergence.md, review F7); KLU
.option klu
.param tmax = 10p                              $ largest step (make convergence halves it)
.tran 10p 0.4u 0 {tmax}

.option acct
.control
run
* the run's cost: timepoints, rejected points, Newton iterations, load time
* (docs/convergence.md, the CI cost table)
rusage all
let vif = v(ifp) - v(ifn)
let w_if = 2*3.14159265358979*20e6
let w_rf = 2*3.14159265358979*2.43e9
let ifc = vif*cos(w_if*time)
let ifs = vif*sin(w_if*time)
let rfc = v(lnaout)*cos(w_rf*time)
let rfs = v(lnaout)*sin(w_rf*time)
meas tran a_ifc integ ifc from=0.2u to=0.4u
meas tran a_ifs integ ifs from=0.2u to=0.4u
meas tran a_rfc integ rfc from=0.2u to=0.4u
meas tran a_rfs integ rfs from=0.2u to=0.4u
let gain_db = 20*log10(sqrt(a_ifc^2 + a_ifs^2)/sqrt(a_rfc^2 + a_rfs^2))
print gain_db
.endc
.end
