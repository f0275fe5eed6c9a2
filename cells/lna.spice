* lna: 2.45 GHz cascode LNA with inductive source degeneration, Cd across
* M1's Cgs and an interstage coil La between M1 (D1) and M2 (S2).
* Sized from "A 1.2V 2.4GHz Integrated Direct Downconversion Receiver
* Front-End", Section 2, eqs. 1 to 13 (numbers in docs/lna.md).
* Coils Lg (RFIN pad-RFG), Ls (SRC-VSSRF), La (D1-S2), Lout (OUT-ITEST) are
* on-chip spirals, outside this drawn cell (lna_rf in cells/wurx.spice).
* Ground (review E1): the whole cell sits on VSSRF, the LNA's own RF ground
* pin (its own bonds, cells/package.spice): the Ls return, the cascode gate's
* decap, the tank capacitors and every substrate tie. The substrate under the
* cell is one node (no deep n-well), so all its ties, and so every NMOS bulk
* and resistor body here, are one net; the bias and trim NMOS take VSSRF too,
* so that M3's source sits on M1's ground (the mirror sees no bond drop).
* Bias: IBN takes the unit Iu from iref into a PMOS diode (one unit); PMOS legs
* of 22 fixed units plus 2,4,8,16 units set by TRIM0..3 feed M3:
* I_M3 = Iu*(22+2*code), Iu = 10.5 uA (set in iref, its XMO5, which centres
* the trim: cells/iref.spice), code 8 = 399 uA; M3 mirrors to M1 through RB
* (about 1.57 mA at tt, code 8). M2's gate G2 is a bias (1 unit into M5 + R5),
* shared with M3's cascode M4.
* Power-down (ENI low, ENB high): IBN pulled to VDD (legs off), source switches
* open, NB pulled to VSSRF (M1 gate through RB), G2 pulled to VSSRF.
.subckt lna RFG SRC D1 S2 OUT VDD VSSRF IBN TRIM3 TRIM2 TRIM1 TRIM0 ENI ENB

* ---- input: DC block, Cd, M1
* CB 6.6 pF = 13*Ct (R1, >= 10*Ct); Ct*CB/(Ct+CB) = 0.46 pF (0.50 pF with the
* gate-to-ground and Miller parts) resonates with Lt = 8.3 nH: RFIN's bond 1,
* Lg 4.7, Ls 1.9 and the VSSLS bonds 0.65 nH (cells/wurx.spice, package.spice).
XCB RFG G1 sky130_fd_pr__cap_mim_m3_1 w=57.3 l=57.3
* Cd 0.38 pF across Cgs1 (0.11 pF with overlap): Ct = Cgs1+Cd = 0.50 pF,
* input Q = 1/(4 pi Rs f0 Ct) = 1.3 (< 5).
XCD G1 SRC sky130_fd_pr__cap_mim_m3_1 w=13.67 l=13.67
* M1 148/0.15, 37 fingers of 4 um: gm 20.7 mS at 1.48 mA (tt), fT(Ct) = gm/(2 pi Ct) = 6.6 GHz.
XM1 D1 G1 SRC VSSRF sky130_fd_pr__nfet_01v8 w=148 l=0.15 nf=37 ad=22.04 as=22.04 pd=163 ps=163
* M2 common gate 60/0.15, 15 fingers of 4 um: 1/gm2 about 61 ohm, Cgg2 about 44 fF.
XM2 OUT G2 S2 VSSRF sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=15 ad=9.28 as=9.28 pd=68.64 ps=68.64
* output tank capacitor 0.87 pF, in two halves of 0.435 pF: with M2's drain,
* the mixer and Lout's substrate share (84 fF), about 1.0 pF at OUT, which
* resonates with Lout = 4.3 nH near 2.4 GHz (Lout set on the match and gain,
* docs/lna.md). CTA returns to VSSRF directly; CTB returns through RC, about
* 21 ohm (five res_high_po_5p73 of l = 0.6 in parallel, 107 ohm each at tt;
* l = 0.6 is the shortest Magic reads as drawn, docs/layout.md), the tank's
* damping and the stability's:
* - at 2.45 GHz CTB (149 ohm) behind 21 ohm is about 1.05 kohm across the
*   tank, loaded Q near 5, the first cut's damping, so that the +-11 % MIM
*   corners that move the tank by +-6 % cost about 1.5 dB, not 3
*   (docs/failures/lna-tank-detuning.md); no DC path, so ITEST still carries
*   M1's current alone (R2);
* - above the band the tank capacitor is OUT's path to the die's ground, and
*   with the bonds' inductance a loop that was lossless: on the extracted
*   core mu fell to 1.006 at 8.4 GHz (bench lnastab, package with skin-effect
*   bonds, tt; docs/failures/lna-tank-return-undamped.md). The 21 ohm in
*   half of it damps that loop: mu_min 1.054 to 1.056 over the four corners
*   (docs/lna.md).
* This replaces the damping leg of 600 ohm and 3 pF (RD, CDD) across the tank,
* which held mu just over 1 only with a bond loss the bonds do not have
* (review F3), and gave 0.15 to 2.1 dB less gain to OUT at 2.43 GHz than now.
XCTA OUT VSSRF sky130_fd_pr__cap_mim_m3_1 w=14.67 l=14.67
XCTB OUT CTB sky130_fd_pr__cap_mim_m3_1 w=14.67 l=14.67
XRC1 CTB VSSRF VSSRF sky130_fd_pr__res_high_po_5p73 l=0.6
XRC2 CTB VSSRF VSSRF sky130_fd_pr__res_high_po_5p73 l=0.6
XRC3 CTB VSSRF VSSRF sky130_fd_pr__res_high_po_5p73 l=0.6
XRC4 CTB VSSRF VSSRF sky130_fd_pr__res_high_po_5p73 l=0.6
XRC5 CTB VSSRF VSSRF sky130_fd_pr__res_high_po_5p73 l=0.6

* ---- M1 gate bias: low-voltage cascode mirror. M3 (gate NB) sits under M4, a
* copy of M2 at its current density with the same gate G2, so M3's drain Y and
* M1's drain D1 both sit at V(G2) - Vgs: Vds3 = Vds1 at every code, corner and
* supply (channel-length modulation then cancels from the M3-to-M1 ratio).
* RB from NB to M1's gate; RB*(CB+Ct) = 15k*7.1p = 107 ns at tt, 135 ns at
* res/cap high (< 150 ns).
XRB NB G1 VSSRF sky130_fd_pr__res_high_po_0p35 l=14.1
* M3 36/0.15, 9 fingers of 4 um: 1/4.11 of M1, same finger and length. Its
* W*L (5.4 um2) sets the largest mismatch term of the untrimmed bias: sigma(Vt)
* 1.6 mV, about 2 % in current at M1's gm/Id of 14 (review D4; the first cut's
* 12/0.15 gave 3.6 %). At code 8 M1 takes about 1.57 mA at tt (ITEST, bench
* trim): the mid code sits about 5 % above the 1.5 mA target, which centres
* the reach on the signed untrimmed spread (ss parts low, ff parts high): the
* 300-part lots clear the reach by about 10 points both ways. The unit Iu in
* iref sets that position, not M3 (one finger is 12 %); docs/lna.md.
XM3 Y NB VSSRF VSSRF sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=9 ad=5.22 as=5.22 pd=47.2 ps=47.2
* M4 16/0.15, 4 fingers: M2's finger, about M2's current density at I_M3.
XM4 NB G2 Y VSSRF sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.61 as=3.19 pd=22.6 ps=27.3
* NB decoupling 1 pF: keeps M3 and leg noise off M1's gate; dominant pole of
* the M3-M4 loop.
XCNB NB VSSRF sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
* power-down: NB (and through RB, M1's gate) to VSSRF.
XMNPD NB ENB VSSRF VSSRF sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode gate G2 = Vgs5 + I5*R5: 1 unit (Iu) into the diode M5 over R5,
* so D1 and Y sit near 0.35 V (0.29 to 0.42 V over corners), independent of
* VDD; the leg keeps 0.25 V of Vsd at ss_cold (vdsat 0.12 V).
XSV SV ENB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMV G2 IBN SV VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XM5 G2 G2 R5T VSSRF sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR5 R5T VSSRF VSSRF sky130_fd_pr__res_high_po_0p35 l=40
* G2 decoupling 1 pF: M2's gate at RF ground (65 ohm at 2.45 GHz), through a
* damping resistor (review E1): two res_high_po_5p73 of l = 5 in parallel,
* about 175 ohm (68 ohm of ends and 56 ohm/um each), which loads the G2 node's
* resonances with the ground bonds and M2's Cgs; bench lnastab, tt, package
* in place: mu_min 0.9962 with about 62 ohm (l = 1), 0.9994 with 175 ohm,
* 0.989 with none (docs/lna.md). 1 pF behind 175 ohm still holds G2 at RF
* ground below the 2.45 GHz band's Cgs2 (about 44 fF, 1.5 kohm).
XRG2A G2 G2C VSSRF sky130_fd_pr__res_high_po_5p73 l=5
XRG2B G2 G2C VSSRF sky130_fd_pr__res_high_po_5p73 l=5
XCG2 G2C VSSRF sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
* power-down: G2 to VSSRF.
XMGPD G2 ENB VSSRF VSSRF sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- PMOS mirror (review D4): unit 16/2 (two fingers of 8 um) at Iu, the
* diode's own size: W*L = 32 um2 gives sigma(Vt) 1.0 mV, half the first cut's
* 8/1 unit. IBN sits near 0.6 V at tt. Every unit has its own source switch
* 4/0.3 (two fingers of 2 um), so every leg, the diode too, sees the same
* drop (an estimate: about twice the first cut's 9 mV). Every switch is at
* L = 0.3 (review E6, the project's leakage rule; ff_hot, code 0: the four off
* bit legs pass 37 pA into NB, 0.18 uA with L = 0.15, docs/lna.md); all of
* them, the diode's and the fixed leg's too, so that every unit still sees
* the same drop. Drawn as one common-centroid array with M3
* (layout/).
XSD SD ENB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMD IBN IBN SD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* power-down: IBN (every leg gate) to VDD.
XMPPD IBN ENI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* fixed leg, 22 units (I_M3 = Iu*(22 + 2*code)): reach -42 % / +37 % of the
* mid code, step 2/(22 + 2*code) (7.7 % at code 2, where the fastest parts
* trim), so half a step stays under 4 %; review D4, docs/lna.md
XSF SF ENB VDD VDD sky130_fd_pr__pfet_01v8 w=88 l=0.3 nf=44 ad=12.76 as=13.34 pd=100.8 ps=104.4
XMF NB IBN SF VDD sky130_fd_pr__pfet_01v8 w=352 l=2 nf=44 ad=51.04 as=51.62 pd=364.3 ps=370.4
* trim bit 0, 2 units
XI0P TB0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI0N TB0 TRIM0 VSSRF VSSRF sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS0 S0 TB0 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.3 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XM0 NB IBN S0 VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* trim bit 1, 4 units
XI1P TB1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1N TB1 TRIM1 VSSRF VSSRF sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1 S1 TB1 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.3 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XMB1 NB IBN S1 VDD sky130_fd_pr__pfet_01v8 w=64 l=2 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
* trim bit 2, 8 units
XI2P TB2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2N TB2 TRIM2 VSSRF VSSRF sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2 S2B TB2 VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.3 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
XMB2 NB IBN S2B VDD sky130_fd_pr__pfet_01v8 w=128 l=2 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2
* trim bit 3, 16 units
XI3P TB3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI3N TB3 TRIM3 VSSRF VSSRF sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3 S3 TB3 VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=0.3 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.9
XMB3 NB IBN S3 VDD sky130_fd_pr__pfet_01v8 w=256 l=2 nf=32 ad=37.12 as=38.28 pd=265.3 ps=273.6

.ends lna
