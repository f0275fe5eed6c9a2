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
* QFN lead's share) and 0.2 ohm at 2.45 GHz (gold's skin depth there is
* 1.6 um: rho*l/(pi*d*delta) = 2.44e-8*1e-3/(pi*25e-6*1.6e-6) = 0.19 ohm;
* the DC resistance is 0.05 ohm). Pads: 50 fF (a 60 x 60 um top-metal pad
* over the substrate, as typical QFN figures). ESD: 100 fF (the diode pair
* of a signal pad), half to each rail.
* lbrf, lbls: each VSSRF and each VSSLS bond's self inductance (the bond
* sweeps of docs/lna.md vary them, make bondsweep; benches set them through
* .param lbrf and lbls where they sweep).
* rp_*: 1 kohm across each bond's inductance, the wire's loss rising with
* frequency (skin effect, radiation): 0.24 ohm in series at 2.45 GHz
* ((wL)^2/Rp, wL = 15.4 ohm), a Q of about 12 at the RFIN pad's 13 GHz
* resonance with its bond, which rang undamped in the transient without it:
* a mismatch sample of bench rx stopped with 'timestep too small' on the
* RFIN bond's node (docs/failures/package-bond-undamped.md).
.subckt package RFIN VDD VSS ITEST rfin_d vdd_d vss_d itest_d vssrf_d vssls_d lbrf=1n lbls=1n
* ---- RFIN: one bond, the pad and its ESD diodes
lb_rf   RFIN  rf_m  1n      $ bond: 1 mm of 25 um gold with the lead
rp_rf    RFIN  rf_m  1k      $ the bond's loss rising with frequency (above)
rb_rf   rf_m  rfin_d 0.2    $ its resistance at 2.45 GHz (skin effect)
cp_rf   rfin_d vss_d 50f    $ pad: 60 x 60 um top metal over the substrate
ce_rfn  rfin_d vss_d 50f    $ ESD diode to VSS (half of 100 fF)
ce_rfp  rfin_d vdd_d 50f    $ ESD diode to VDD (half of 100 fF)
* ---- VDD and VSS: one bond each (the macro's supply and ground); the
* macro's own decoupling is on the die (cells/wurx.spice, die_decap)
lb_vdd  VDD   vdd_m 1n      $ bond
rp_vdd   VDD   vdd_m 1k      $ the bond's loss rising with frequency (above)
rb_vdd  vdd_m vdd_d 0.2     $ bond resistance at RF (skin effect; 0.05 ohm at DC)
cp_vdd  vdd_d vss_d 50f     $ pad (the VSS and VSSRF pads sit on the substrate's own nets: no pad C)
lb_vss  VSS   vss_m 1n      $ bond
rp_vss   VSS   vss_m 1k      $ the bond's loss rising with frequency (above)
rb_vss  vss_m vss_d 0.2     $ bond resistance at RF
* ---- ITEST: one bond (the tank's top; tied to VDD on the board in use),
* pad and ESD
lb_it   ITEST it_m  1n      $ bond
rp_it    ITEST it_m  1k      $ the bond's loss rising with frequency (above)
rb_it   it_m  itest_d 0.2   $ bond resistance at RF
cp_it   itest_d vss_d 50f   $ pad
ce_itn  itest_d vss_d 50f   $ ESD diode to VSS
ce_itp  itest_d vdd_d 50f   $ ESD diode to VDD
* ---- VSSRF: the LNA's RF ground (cascode gate decap, tank capacitors, ITEST
* decap, bulk ties; review E1; Ls returns on VSSLS below), three down-bonds in parallel to the
* exposed paddle (board ground). Neighbouring bonds couple (k = 0.3, parallel
* wires about 100 um apart), so three bonds of 1 nH give 1n*(1+2*0.3)/3 =
* 0.53 nH, not 0.33 nH.
lb_g1   VSS   g1_m  {lbrf}  $ down-bond 1
rp_g1    VSS   g1_m  1k      $ the bond's loss rising with frequency (above)
rb_g1   g1_m  vssrf_d 0.2   $ its resistance at RF
lb_g2   VSS   g2_m  {lbrf}  $ down-bond 2
rp_g2    VSS   g2_m  1k      $ the bond's loss rising with frequency (above)
rb_g2   g2_m  vssrf_d 0.2
lb_g3   VSS   g3_m  {lbrf}  $ down-bond 3
rp_g3    VSS   g3_m  1k      $ the bond's loss rising with frequency (above)
rb_g3   g3_m  vssrf_d 0.2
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
rp_s1    VSS   s1_m  1k      $ the bond's loss rising with frequency (above)
rb_s1   s1_m  vssls_d 0.2   $ its resistance at RF
lb_s2   VSS   s2_m  {lbls}      $ down-bond 2
rp_s2    VSS   s2_m  1k      $ the bond's loss rising with frequency (above)
rb_s2   s2_m  vssls_d 0.2
k_s12   lb_s1 lb_s2 0.3     $ mutual coupling of the two bonds
.ends package
