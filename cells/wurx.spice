* wurx: 2.45 GHz wake-up receiver, top level (included by the benches; never
* a listed cell, so that a drawn leaf's extraction is seen inside it).
* Blocks as in docs and the plan: iref -> lna -> mixer -> iffilt -> ifamp x3
* -> envdet -> cmp -> FLAG. The LNA's four coils are on-chip spirals, lumped
* (Q = 10, with their substrate capacitance; cells/coil.spice), outside the
* drawn core; the package and bond wires are cells/package.spice (review E2).
* Levels, all wiring:
*   wurx_if     the three ifamp stages and envdet (IF in to DET/THR)
*   lna_rf      the LNA with its on-chip spirals (benches/lna_core.inc too)
*   die_decap   the macro's own on-die decoupling (kit MIM and res_high_po)
*   wurx_front  the die without the comparator: pads as ports (VDD, VSS,
*               VSSRF, VSSLS, ITEST, the antenna pad RFIN), iref, lna_rf, mixer,
*               iffilt, wurx_if, die_decap and every top-level wire load
*   wurx_die    wurx_front + cmp: the macro without package or board parts
*   wurx        package + wurx_die, the product's pins (board side); no coil
*               is on the board, so no board part but the package
* The wurx_front/cmp split lets a bench put a DC source between THR and the
* comparator (benches/rx_offset.sp, review C2) and the block benches use the
* IF chain exactly as wired here (benches/back_core.inc).
.include coil.spice
.include package.spice

* ---- the IF chain: three ifamp stages and the detector. The stages differ
* only in their sizes (docs/ifamp.md, reviews D1 and D8). The first and the
* middle stage have the slow coupling (RB 300 and 100 kohm, tau about 1.3 us
* and 435 ns: a small residue of a burst's edges at their gates; the first
* slower still, since its residue now passes the middle stage's gain), and
* RL 4.2 kohm. The middle stage's pair at L = 0.25 (review F4: ro 30 kohm
* for 10, so RL sets its gain: about +1.2 dB for no current). More IF gain
* (both pairs at 0.25, the middle RL 7.35 kohm: +4.9 dB) lengthened the
* -10 dBm off edge past 200 ns at ss_hot with review F4's LNA: every dB ahead
* of the limiter costs some 5 ns there (docs/ifamp.md,
* docs/failures/ifamp-f4-strong-offedge.md); the last
* (limiting) stage has the fast coupling (Cc 1.8 pF, RB 8 kohm, tau about
* 22 ns) that clears the offset a full-scale burst leaves at its gates, and
* turns the slow residues ahead of it into a small one (times tau2/tau1).
* The middle stage (review D8, the sensitivity stretch) is the first stage's
* sizes: it lifts the first stage's gain too (its slow coupling is a lighter
* load than the fast one), about +16 dB ahead of the detector for 0.4 mW.
* A middle stage with the fast coupling was tried first and failed the
* -10 dBm off edge (docs/failures/sensitivity-stretch.md).
* wsw = 1: the last stage's RB bypass minimal (its RB of 8 kohm settles in
* 17 ns alone; a full switch's release kick reached DET and THR: cells/ifamp.spice).
.subckt wurx_if IFP IFN FLAG DET THR VDD VSS IBP_IF1 IBP_IF2 IBP_DET ENB IFOP IFON IBP_IFM READY
xif1  IFP IFN if1p if1n VDD VSS IBP_IF1 ENB READY ifamp wc=45 lrb=300 lrl=24 wcb=11
xifm  if1p if1n ifmp ifmn VDD VSS IBP_IFM ENB READY ifamp wc=45 lrb=100 lrl=24 wcb=11 lp=0.25
xif2  ifmp ifmn IFOP IFON VDD VSS IBP_IF2 ENB READY ifamp wc=30 lrb=8 lrl=16 wcb=16 wsw=1
xdet  IFOP IFON FLAG DET THR VDD VSS IBP_DET ENB READY envdet
cw_if1p   if1p   VSS 5f   $ estimated wire load
cw_if1n   if1n   VSS 5f   $ estimated wire load
cw_ifmp   ifmp   VSS 5f   $ estimated wire load
cw_ifmn   ifmn   VSS 5f   $ estimated wire load
.ends wurx_if

* ---- the LNA with its on-chip spirals (review E2). RFP: the antenna pad
* (die side of RFIN's bond, with the pad and ESD capacitance in the package);
* OUT: the tank node (the mixer's input); ITEST: the tank's top pad; VSSRF:
* the LNA's RF ground pad; VSSLS: Ls's own return pad (cells/package.spice). Each spiral's substrate side is VSSRF (the LNA's
* substrate ties). Values: docs/lna.md (retuned with the package in place).
.subckt lna_rf RFP OUT VDD VSSRF VSSLS ITEST IBN TRIM3 TRIM2 TRIM1 TRIM0 ENI ENB
xlg   RFP  rfg  VSSRF spiral l=4.5n   $ Lg: with RFIN's bond, Lg+Ls+bonds resonate with the input C at 2.45 GHz
xls   src  VSSLS VSSRF spiral l=1.8n  $ Ls: with the VSSLS bonds (0.65 nH), the real part (gm1*Ls/Ct); 1.8 keeps mu >= 1.05 (review F4)
xla   d1   s2   VSSRF spiral l=8n     $ La: interstage coil between M1 and M2; 8 nH for gain (review F4, docs/lna.md)
xlout OUT  ITEST VSSRF spiral l=4.3n  $ Lout: output tank, top at ITEST (R2); 4.3 with La 8 (review F4)
xlna  rfg src d1 s2 OUT VDD VSSRF IBN TRIM3 TRIM2 TRIM1 TRIM0 ENI ENB lna
.ends lna_rf

* ---- the macro's own on-die decoupling (kit parts in the die netlist; not
* drawn yet). Each supply pair has an undamped MIM for RF and a larger MIM
* behind a damping resistor: the undamped one resonates with the bonds of its
* loop, and the damped one, about Z0 = sqrt(L/C) of that resonance in series
* with a capacitor four times larger, loads it (Q near 1) instead of letting it
* ring. The resistors are res_high_po_5p73 of l = 0.6 (about 102 ohm each: 68
* ohm of ends, 56 ohm/um), eight in parallel, about 13 ohm.
* VDD to VSS: the loop is the VDD and VSS bonds, 2 nH. 10 pF undamped (about
* 5 ohm at 2.45 GHz for the mixer's and the bias's RF currents) resonates at
* 1.1 GHz with Z0 = 14 ohm; 40 pF behind 13 ohm damps it.
* ITEST to VSSRF: the tank's top (Lout) must be at RF ground on the die, not
* through the ITEST bond (1 nH) and the VSSRF bonds (0.53 nH). 10 pF
* undamped: 6.5 ohm at 2.45 GHz against Lout's 66 ohm; it resonates with the
* 1.53 nH loop at 1.3 GHz, Z0 = 12 ohm; 40 pF behind 13 ohm damps it.
* Bench decap (signoff/notes, 2026-12-23): the largest |Z| 12.7 to 15.5 ohm
* at 0.87 to 1.15 GHz over the four corners, against 268 to 306 ohm with the
* damped legs left out (docs/package.md).
.subckt die_decap VDD VSS ITEST VSSRF
xcv   VDD  VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70      $ 10 pF, undamped
xcvd1 vdm  VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100    $ 20 pF, damped leg
xcvd2 vdm  VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100    $ 20 pF, damped leg
xrv1  VDD vdm VSS sky130_fd_pr__res_high_po_5p73 l=0.6   $ damping, 1 of 8
xrv2  VDD vdm VSS sky130_fd_pr__res_high_po_5p73 l=0.6   $ damping, 2 of 8
xrv3  VDD vdm VSS sky130_fd_pr__res_high_po_5p73 l=0.6   $ damping, 3 of 8
xrv4  VDD vdm VSS sky130_fd_pr__res_high_po_5p73 l=0.6   $ damping, 4 of 8
xrv5  VDD vdm VSS sky130_fd_pr__res_high_po_5p73 l=0.6   $ damping, 5 of 8
xrv6  VDD vdm VSS sky130_fd_pr__res_high_po_5p73 l=0.6   $ damping, 6 of 8
xrv7  VDD vdm VSS sky130_fd_pr__res_high_po_5p73 l=0.6   $ damping, 7 of 8
xrv8  VDD vdm VSS sky130_fd_pr__res_high_po_5p73 l=0.6   $ damping, 8 of 8
xct   ITEST VSSRF sky130_fd_pr__cap_mim_m3_1 w=70 l=70   $ 10 pF, undamped: the tank's top
xctd1 itm  VSSRF sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pF, damped leg
xctd2 itm  VSSRF sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pF, damped leg
xrt1  ITEST itm VSSRF sky130_fd_pr__res_high_po_5p73 l=0.6 $ damping, 1 of 8
xrt2  ITEST itm VSSRF sky130_fd_pr__res_high_po_5p73 l=0.6 $ damping, 2 of 8
xrt3  ITEST itm VSSRF sky130_fd_pr__res_high_po_5p73 l=0.6 $ damping, 3 of 8
xrt4  ITEST itm VSSRF sky130_fd_pr__res_high_po_5p73 l=0.6 $ damping, 4 of 8
xrt5  ITEST itm VSSRF sky130_fd_pr__res_high_po_5p73 l=0.6 $ damping, 5 of 8
xrt6  ITEST itm VSSRF sky130_fd_pr__res_high_po_5p73 l=0.6 $ damping, 6 of 8
xrt7  ITEST itm VSSRF sky130_fd_pr__res_high_po_5p73 l=0.6 $ damping, 7 of 8
xrt8  ITEST itm VSSRF sky130_fd_pr__res_high_po_5p73 l=0.6 $ damping, 8 of 8
.ends die_decap

* ---- the die without the comparator. Ports: the pads (VDD, VSS, VSSRF,
* VSSLS, ITEST and the antenna pad RFIN, all die side), the MCU's on-chip nets (LOP,
* LON, EN, TRIM3..0, FLAG), and DET, THR, READY, IBP_CMP and ENB (the
* comparator's inputs), IFOP/IFON brought out for the benches' probes
.subckt wurx_front VDD VSS VSSRF VSSLS ITEST RFIN LOP LON EN TRIM3 TRIM2 TRIM1 TRIM0 FLAG
+ DET THR READY IBP_CMP ENB IFOP IFON
xdec  VDD VSS ITEST VSSRF die_decap
xiref VDD VSS EN eni ENB READY ibn_lna ibp_if1 ibp_if2 ibp_det IBP_CMP ibp_ifm iref
xlnarf RFIN lnaout VDD VSSRF VSSLS ITEST ibn_lna TRIM3 TRIM2 TRIM1 TRIM0 eni ENB lna_rf
xmix  lnaout LOP LON mixp mixn VDD VSS eni ENB READY mixer
xflt  mixp mixn ifp ifn VSS iffilt
xifc  ifp ifn FLAG DET THR VDD VSS ibp_if1 ibp_if2 ibp_det ENB IFOP IFON ibp_ifm
+ READY wurx_if

* estimated wire loads of the top-level nets (ideal C, estimates until drawn)
cw_mixp   mixp   VSS 5f   $ estimated wire load
cw_mixn   mixn   VSS 5f   $ estimated wire load
cw_ifp    ifp    VSS 5f   $ estimated wire load
cw_ifn    ifn    VSS 5f   $ estimated wire load
cw_ifop   IFOP   VSS 5f   $ estimated wire load
cw_ifon   IFON   VSS 5f   $ estimated wire load
cw_det    DET    VSS 5f   $ estimated wire load
cw_thr    THR    VSS 5f   $ estimated wire load
cw_ready  READY  VSS 5f   $ estimated wire load
cw_eni    eni    VSS 10f  $ estimated wire load: enable to every block
cw_enb    ENB    VSS 10f  $ estimated wire load: enable to every block
cw_ibl    ibn_lna VSS 5f  $ estimated wire load
cw_ib1    ibp_if1 VSS 5f  $ estimated wire load
cw_ib2    ibp_if2 VSS 5f  $ estimated wire load
cw_ibm    ibp_ifm VSS 5f  $ estimated wire load
cw_ib3    ibp_det VSS 5f  $ estimated wire load
cw_ib4    IBP_CMP VSS 5f  $ estimated wire load
.ends wurx_front

* ---- the die: the front and the comparator (pads as ports; DET, THR,
* READY, IFOP, IFON brought out for the benches' probes)
.subckt wurx_die VDD VSS VSSRF VSSLS ITEST RFIN LOP LON EN TRIM3 TRIM2 TRIM1 TRIM0 FLAG
+ DET THR READY IFOP IFON
xfront VDD VSS VSSRF VSSLS ITEST RFIN LOP LON EN TRIM3 TRIM2 TRIM1 TRIM0 FLAG DET THR READY
+ ibp_cmp enb IFOP IFON wurx_front
xcmp  DET THR READY FLAG VDD VSS ibp_cmp enb cmp
.ends wurx_die

* ---- the receiver as the board sees it: the package and the die. The die's
* pad nets (vdd_d, vss_d, vssrf_d, vssls_d, itest_d, rfin_d) and its probe nets (det,
* thr, ready, ifop, ifon) are named here, for the benches' xdut.NET probes.
* VSSD is the die's VSS (vss_d, the die side of its bond): the reference of the
* MCU's on-chip nets LOP, LON, EN, TRIM3..0 and FLAG, whose drivers and loads
* sit on the same die. A bench ties its LO, enable and FLAG load to it; an LO
* referenced to the board would send its edges' return current through the VSS
* bond (docs/failures/rx-lo-board-reference.md).
.subckt wurx VDD VSS ITEST RFIN LOP LON EN TRIM3 TRIM2 TRIM1 TRIM0 FLAG VSSD
xpkg  RFIN VDD VSS ITEST rfin_d vdd_d VSSD itest_d vssrf_d vssls_d package
xdie  vdd_d VSSD vssrf_d vssls_d itest_d rfin_d LOP LON EN TRIM3 TRIM2 TRIM1 TRIM0 FLAG
+ det thr ready ifop ifon wurx_die
.ends wurx
