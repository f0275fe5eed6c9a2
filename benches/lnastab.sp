lnastab: the LNA on its package as a two-port, S-parameters 0.1 to 40 GHz
* The package (cells/package.spice: RFIN's bond, pad and ESD; the VDD, VSS and
* ITEST bonds; the three VSSRF bonds, each lbrf) between the board and the
* die, the die's own decoupling (die_decap) and lna_rf (the lna with its
* on-chip spirals, Q = 10, and their substrate capacitance; cells/wurx.spice)
* + iref (EN high) on the die's supply, code 8, ITEST at vdd on the board
* (review E1). Port 1: RFIN on the board; port 2: OUT (the tank node, the
* mixer's input) through a 1 nF bench DC block (1.6 ohm at 0.1 GHz, part of
* the two-port). Both ports 50 ohm.
* Two AC runs: drive port 1 (S11, S21), then port 2 (S22, S12); the S-matrix
* goes to lnastab.txt and the post script (python3 -m wurx.stability) prints
* mu_min, the least Edwards-Sinsky stability factor over the band, and the
* frequency where it falls (mu >= 1 from 0.1 to 40 GHz, package in place).
* lbrf, lbls: each VSSRF and each VSSLS bond's inductance (make bondsweep
* sweeps them; docs/lna.md).
.include ../cells/wurx.spice
.param lbrf = 1n
.param lbls = 1n

vdd   vdd 0 {vdd}
vit   itest 0 {vdd}
ven   en 0 {vdd}
vt3   trim3 0 {vdd}
vt2   trim2 0 0
vt1   trim1 0 0
vt0   trim0 0 0

* port 1, on the board
v1    s1 0 dc 0 ac 1
r1    s1 rfin 50
* port 2, DC-blocked, at the tank node on the die
v2    s2 0 dc 0 ac 0
r2    s2 p2 50
cb2   p2 lnaout 1n

xpkg  rfin vdd 0 itest rfin_d vdd_d vss_d itest_d vssrf_d vssls_d package lbrf={lbrf} lbls={lbls}
xdec  vdd_d vss_d itest_d vssrf_d die_decap
xiref vdd_d vss_d en eni enb ready ibn_lna ibp_if1 ibp_if2 ibp_det ibp_cmp ibp_ifm iref
* unused iref outputs into NMOS diode loads (as the blocks' own diodes)
xd1 ibp_if1 ibp_if1 vss_d vss_d sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2 ibp_if2 ibp_if2 vss_d vss_d sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3 ibp_det ibp_det vss_d vss_d sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd4 ibp_cmp ibp_cmp vss_d vss_d sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd5 ibp_ifm ibp_ifm vss_d vss_d sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlnarf rfin_d lnaout vdd_d vssrf_d vssls_d itest_d ibn_lna trim3 trim2 trim1 trim0 eni enb lna_rf
cw_eni  eni vss_d 10f  $ estimated wire load, as in the top
cw_enb  enb vss_d 10f  $ estimated wire load, as in the top
cw_ibl  ibn_lna vss_d 5f $ estimated wire load, as in the top

.control
ac dec 40 0.1e9 40e9
let s11 = 2*v(rfin) - 1
let s21 = 2*v(p2)
alter v1 ac = 0
alter v2 ac = 1
ac dec 40 0.1e9 40e9
let s22 = 2*v(p2) - 1
let s12 = 2*v(rfin)
set wr_singlescale
set wr_vecnames
wrdata lnastab.txt real(ac1.s11) imag(ac1.s11) real(ac1.s21) imag(ac1.s21) real(s12) imag(s12) real(s22) imag(s22)
.endc
.end
