lnastab: the LNA with its coils as a two-port, S-parameters 0.1 to 10 GHz
* lna + its four coils (Lg, Ls, La, Lout, Q = 10) + iref (EN high), code 8,
* ITEST at vdd. Port 1: RFIN; port 2: OUT (the tank node) through a 1 nF bench
* DC block (1.6 ohm at 0.1 GHz, part of the two-port). Both ports 50 ohm.
* Two AC runs: drive port 1 (S11, S21), then port 2 (S22, S12); the S-matrix
* goes to lnastab.txt and the post script (python3 -m wurx.stability) prints
* mu_min, the least Edwards-Sinsky stability factor over the band, and the
* frequency where it falls (architecture: mu >= 1 from 0.1 to 10 GHz).
.include ../cells/coil.spice

vdd   vdd 0 {vdd}
vit   itest 0 {vdd}
ven   en 0 {vdd}
vt3   trim3 0 {vdd}
vt2   trim2 0 0
vt1   trim1 0 0
vt0   trim0 0 0

* port 1
v1    s1 0 dc 0 ac 1
r1    s1 rfin 50
* port 2, DC-blocked
v2    s2 0 dc 0 ac 0
r2    s2 p2 50
cb2   p2 lnaout 1n

xlg   rfin rfg coil l=6.3n
xls   src 0 coil l=1.5n
xla   d1 s2n coil l=3n
xlout lnaout itest coil l=4.3n

xiref vdd 0 en eni enb ready ibn_lna ibp_if1 ibp_if2 ibp_det ibp_cmp ibp_ifm iref
* unused iref outputs into NMOS diode loads (as the blocks' own diodes)
xd1 ibp_if1 ibp_if1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2 ibp_if2 ibp_if2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3 ibp_det ibp_det 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd4 ibp_cmp ibp_cmp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd5 ibp_ifm ibp_ifm 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlna  rfg src d1 s2n lnaout vdd 0 ibn_lna trim3 trim2 trim1 trim0 eni enb lna
cw_eni  eni 0 10f  $ estimated wire load, as in the top
cw_enb  enb 0 10f  $ estimated wire load, as in the top
cw_ibl  ibn_lna 0 5f $ estimated wire load, as in the top

.control
ac dec 40 0.1e9 10e9
let s11 = 2*v(rfin) - 1
let s21 = 2*v(p2)
alter v1 ac = 0
alter v2 ac = 1
ac dec 40 0.1e9 10e9
let s22 = 2*v(p2) - 1
let s12 = 2*v(rfin)
set wr_singlescale
set wr_vecnames
wrdata lnastab.txt real(ac1.s11) imag(ac1.s11) real(ac1.s21) imag(ac1.s21) real(s12) imag(s12) real(s22) imag(s22)
.endc
.end
