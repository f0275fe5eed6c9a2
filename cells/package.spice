* package: the QFN package and the bond wires between the board (the bench
* side) and the die's pads (review E2). Outside the IP, so ideal L, R, C, each
* with its reason. Board side: RFIN, VDD, VSS (the board's ground plane, also
* the exposed paddle), ITEST. Die side: the pads rfin_d, vdd_d, vss_d,
* itest_d, vssrf_d, vssls_d. LO, EN, TRIM3..0 and FLAG are on-chip nets of the MCU
* (no pads, not here).
* Every coil of the LNA is an on-chip spiral (cells/coil.spice `spiral`,
* instantiated in cells/wurx.spice), none on the board: Lg on the die puts
* RFIN's pad and ESD capacitance ahead of Lg, where 150 fF cost nothing in
* the review's run (S11 -17.5 dB against -9.7 dB with it at RFG, the die side
* of an off-chip Lg; E2), and the board needs no part but its 50 ohm line.
*
* A bond: 1 nH (a 25 um gold wire about 1 mm long, about 1 nH/mm, with the
* QFN lead's share) with its loss as skin effect (subckt bondloss below).
* Pads: 50 fF (a 60 x 60 um top-metal pad over the substrate, as typical QFN
* figures). ESD: 100 fF (the diode pair of a signal pad), half to each rail.
* lbrf, lbls: each VSSRF and each VSSLS bond's external self inductance (the
* bond sweeps of docs/lna.md vary them, make bondsweep; benches set them
* through .param lbrf and lbls where they sweep).
*
* bondloss: the wire's own impedance in series with its external inductance.
* Gold's skin depth is 1.6 um at 2.45 GHz against the wire's 12.5 um radius,
* so above a few hundred MHz the current runs in the wire's skin and its
* resistance rises as sqrt(f): l*rho/(pi*d*delta) = 0.21 ohm at 2.45 GHz,
* 0.39 ohm at 8.44 GHz, 0.83 ohm at 40 GHz (the exact round-wire
* impedance with the lead's copper, wurx/bond.py; 0.050 ohm at DC), a Q of
* 1 nH near 140 at 8.4 GHz and 300 at 40 GHz. A three-section R-L ladder
* (Kim and Neikirk's form) fitted to it from 1 to 40 GHz, within 1.2 %
* (python3 -m wurx.bond; docs/package.md): R1 + (L1 || (R2 + (L2 || (R3 +
* (L3 || R4))))), R1 the DC resistance, the inductors the wire's internal
* inductance (37 pH at DC, 12 pH at 2.45 GHz). Its time constants L_k/R_k+1
* are 155, 27 and 8 ps: nothing faster than the 40 GHz it is fitted to. It
* replaces the fixed 1 kohm that sat across each bond until review F3, which
* was 8 to 80 times too lossy where the LNA's stability is judged (Q 19 at
* 8.4 GHz, 4 at 40 GHz); that 1 kohm had also damped a 13 GHz ringing of
* RFIN's pad in a receiver run (docs/failures/package-bond-undamped.md,
* docs/failures/package-bond-loss.md). Ideal R and L: the package is outside
* the IP. Resistivity at 20 C; R moves as sqrt(rho), about +-10 % from -40 to
* 85 C, which the model leaves out. s: the wire's length in mm (1 nH a mm):
* a bond swept to another inductance (lbrf, lbls) takes its ladder scaled with
* it, R and L alike (the lead's few per cent scaled too).
.subckt bondloss a b s=1
r1  a  m1  {0.0499*s}   $ DC resistance: 1 mm of 25 um gold 0.0497 ohm, the lead 0.2 mohm
l1  m1 b   {37.5p*s}    $ first rung: the wire's internal inductance at low frequency
r2  m1 m2  {0.2415*s}
l2  m2 b   {10.5p*s}
r3  m2 m3  {0.388*s}
l3  m3 b   {3.05p*s}
r4  m3 b   {0.384*s}    $ the last rung: R at 40 GHz and above, 0.82 ohm in all
.ends bondloss

.subckt package RFIN VDD VSS ITEST rfin_d vdd_d vss_d itest_d vssrf_d vssls_d lbrf=1n lbls=1n
* ---- RFIN: one bond, the pad and its ESD diodes
lb_rf   RFIN  rf_m  1n      $ bond: 1 mm of 25 um gold with the lead
xr_rf   rf_m  rfin_d  bondloss  $ its loss as skin effect (above)
cp_rf   rfin_d vss_d 50f    $ pad: 60 x 60 um top metal over the substrate
ce_rfn  rfin_d vss_d 50f    $ ESD diode to VSS (half of 100 fF)
ce_rfp  rfin_d vdd_d 50f    $ ESD diode to VDD (half of 100 fF)
* ---- VDD and VSS: one bond each (the macro's supply and ground); the
* macro's own decoupling is on the die (cells/wurx.spice, die_decap)
lb_vdd  VDD   vdd_m 1n      $ bond
xr_vdd  vdd_m vdd_d   bondloss  $ its loss as skin effect (above)
cp_vdd  vdd_d vss_d 50f     $ pad (the VSS and VSSRF pads sit on the substrate's own nets: no pad C)
lb_vss  VSS   vss_m 1n      $ bond
xr_vss  vss_m vss_d   bondloss  $ its loss as skin effect (above)
* ---- ITEST: one bond (the tank's top; tied to VDD on the board in use),
* pad and ESD
lb_it   ITEST it_m  1n      $ bond
xr_it   it_m  itest_d bondloss  $ its loss as skin effect (above)
cp_it   itest_d vss_d 50f   $ pad
ce_itn  itest_d vss_d 50f   $ ESD diode to VSS
ce_itp  itest_d vdd_d 50f   $ ESD diode to VDD
* ---- VSSRF: the LNA's RF ground (cascode gate decap, tank capacitors, ITEST
* decap, bulk ties; review E1; Ls returns on VSSLS below), three down-bonds in parallel to the
* exposed paddle (board ground). Neighbouring bonds couple (k = 0.3, parallel
* wires about 100 um apart), so three bonds of 1 nH give 1n*(1+2*0.3)/3 =
* 0.53 nH, not 0.33 nH.
lb_g1   VSS   g1_m  {lbrf}  $ down-bond 1
xr_g1   g1_m  vssrf_d bondloss s={lbrf/1n}  $ its loss as skin effect (above)
lb_g2   VSS   g2_m  {lbrf}  $ down-bond 2
xr_g2   g2_m  vssrf_d bondloss s={lbrf/1n}  $ its loss as skin effect (above)
lb_g3   VSS   g3_m  {lbrf}  $ down-bond 3
xr_g3   g3_m  vssrf_d bondloss s={lbrf/1n}  $ its loss as skin effect (above)
k12     lb_g1 lb_g2 0.3     $ mutual coupling of neighbouring bonds
k23     lb_g2 lb_g3 0.3
k13     lb_g1 lb_g3 0.3
* ---- VSSLS: the return of Ls (M1's source coil), two down-bonds of its own
* (bench lnastab, 2026-12-23: with Ls returned through the VSSRF bonds, the
* input loop's current bounced the tank's and the cascode's ground and mu fell
* to 0.66 at 4 GHz, tt; docs/failures/lna-shared-ground-bond.md). Two bonds of
* 1 nH with k = 0.3: 1n*(1+0.3)/2 = 0.65 nH, part of the source degeneration
* (the Ls spiral is that much smaller).
lb_s1   VSS   s1_m  {lbls}  $ down-bond 1
xr_s1   s1_m  vssls_d bondloss s={lbls/1n}  $ its loss as skin effect (above)
lb_s2   VSS   s2_m  {lbls}  $ down-bond 2
xr_s2   s2_m  vssls_d bondloss s={lbls/1n}  $ its loss as skin effect (above)
k_s12   lb_s1 lb_s2 0.3     $ mutual coupling of the two bonds
.ends package
