* iref: weak-inversion beta-multiplier current reference for wurx, with
* start-up, EN buffers (ENI = buffered EN, ENB = inverse), output mirrors,
* supply-good detector and the READY timer. Equations and simulated figures: docs/iref.md.
*
* Core: I = n*UT*ln(K)/R, K = 8 (M2 = 8 x M1), R = res_high_po.
* Outputs: IBN_LNA sinks 4.2 x Ic (10.5 uA), IBP_* (5, IFM the third ifamp's) 4 x Ic each (Ic = core branch).
* Power-down (EN low): VP tied to VDD, VN tied to VSS, start-up node tied low,
* timer cap precharged to VDD, supply-good divider and detector cut at their
* foot (MKS), settle node X held low: no bias path, no floating gate.
* Junction areas: 0.29 um diffusion each side of a finger (ad = as = 0.29*W,
* pd = ps = 2*(W + 0.29*nf)), the same rule for every device.
*
.subckt iref VDD VSS EN ENI ENB READY IBN_LNA IBP_IF1 IBP_IF2 IBP_DET IBP_CMP IBP_IFM

* ---- enable buffers: EN -> ENB (inverse) -> ENI (buffered EN), rail to rail
* sized to drive the other blocks' switch gates (a few hundred fF) in ~1 ns.
* Every PMOS here and in the switches has L >= 0.35: at L = 0.15 the ff_hot
* off-state leakage is ~57 nA/um, at 0.35 under 0.1 pA/um.
XI1P ENB EN  VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.6 ps=12.6
XI1N ENB EN  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2P ENI ENB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.6 ps=12.6
XI2N ENI ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- beta-multiplier core (Ic = 2.5 uA per branch at tt)
* M1: W/L = 40 at 2.5 uA, weak inversion (simulated I*R gives n = 1.22..1.25)
XM1 VN VN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3
* M2: K = 8 times M1; its source carries the PTAT drop Ic*R = n*UT*ln 8
XM2 D2 VN NR VSS sky130_fd_pr__nfet_01v8 w=320 l=1 nf=32 ad=92.8 as=92.8 pd=659 ps=659
* MC2: NMOS cascode on M2 (gate VBN): holds M2's Vds near 0.1 V over the supply
* range (core current over 1.62..1.98 V at tt: 3.2 % without it, 0.4 % with
* an ideal 0.75 V gate, first-cut design runs; 0.9 % in the cell with VBN below)
XMC2 VP VBN D2 VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3
* R: res_high_po, w = 1.41 (low relative spread), l sets Ic = n*UT*ln8/R
XR1 NR VSS VSS sky130_fd_pr__res_high_po w=1.41 l=114
* M3/M4: PMOS mirror, W/L = 20 keeps Vsg near 1 V (headroom at 1.62 V), L = 2 for ro
XM4 VP VP VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3
XM3 VN VP VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3

* cascode bias: Ic/5 from MB1 into a long NMOS diode, VBN ~ 0.75 V
XMB1 VBN VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMBN VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* power-down ties: VP to VDD (all PMOS off), VN and VBN to VSS (all NMOS off)
XMPD1 VP ENI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD2 VN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD3 VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- start-up: Cs couples ENI (a step at enable, or the ramp of VDD with EN
* tied high) onto S; MSU then pulls VP down until the core's own current in
* MSS discharges S. No static path: S sits at VSS once started or in power-down.
XCS ENI S sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* MSU: weak (W/L = 0.2) so that the kick on the ~10 pF VP node stays short
XMSU VP S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* MSS: a 1:1 copy of M1: discharges S as soon as the core carries current
XMSS S VN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3
* MSR: holds S low in power-down
XMSR S ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- outputs
* IBP_*: 4 x M4 (W = 160, L = 2) -> 4 x Ic = 10 uA each into the block's NMOS diode
XMO1 IBP_IF1 VP VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=2 nf=16 ad=46.4 as=46.4 pd=329 ps=329
XMO2 IBP_IF2 VP VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=2 nf=16 ad=46.4 as=46.4 pd=329 ps=329
XMO3 IBP_DET VP VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=2 nf=16 ad=46.4 as=46.4 pd=329 ps=329
XMO4 IBP_CMP VP VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=2 nf=16 ad=46.4 as=46.4 pd=329 ps=329
* IBP_IFM: the middle ifamp stage's 10 uA (review D8, the third IF stage), as the others
XMO6 IBP_IFM VP VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=2 nf=16 ad=46.4 as=46.4 pd=329 ps=329
* power-down: each IBP_* (the block's NMOS diode gate) tied to VSS by ENB
XMPO1 IBP_IF1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPO2 IBP_IF2 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPO3 IBP_DET ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPO4 IBP_CMP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPO6 IBP_IFM ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMPO1..4
* IBN_LNA: 4.2 x Ic -> 10.5 uA sunk from the LNA's PMOS diode, the LNA's
* trim unit Iu (a unit of about 10 uA, review D4: the larger unit halves the
* mirror's mismatch). W = 176 (11 um fingers): 4 x 40, + 5 % for its lower Vds under
* the cascode MC5 (gate VBN), needed as the LNA node moves with VDD, and
* + 4.8 % (168 -> 176) to centre the LNA's trim reach on the signed untrimmed
* spread (review D4): it puts the mid code about 5 % above the 1.5 mA target
* at tt, so the 300-part lots' farthest parts clear the reach by about 10
* points both ways (3.7 up at ss_cold with 168; docs/lna.md). Scaling Iu
* here moves every LNA unit alike (diode, legs, G2's leg), so the code law,
* the reach fractions and the drawn array stay as they are.
XMO5 D5 VN VSS VSS sky130_fd_pr__nfet_01v8 w=176 l=1 nf=16 ad=51.04 as=51.04 pd=361.3 ps=361.3
XMC5 IBN_LNA VBN D5 VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=165 ps=165

* ---- READY timer (docs/iref.md): ratiometric RC discharge on a MOS gate cap.
* While ARM is low, MPRE holds VC at VDD. When ARM rises, VC discharges through
* Rt; READY rises when VC falls below KT = k*VDD (k = RK2/(RK1+RK2) = 0.65):
* t = Rt*Ct*ln(1/k), free of VDD and of the reference's start. Ct is an NMOS
* gate in inversion (VC stays above 0.65*1.62 = 1.05 V, where its C is flat to
* +-1 %). The kit's libs.tech/ngspice models scale the oxide (toxe_mult 1.0365
* at ss, 0.9635 at ff); the combined models signoff runs move this gate's C by
* +-0.1 % over tt, ss and ff (docs/iref.md), so the spread is res_high_po's.
* CT: NMOS gate, 4 fingers of 30 x 10 um (1200 um2), about 9.2 pF
XCT VSS VC VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=10 nf=4 ad=34.8 as=34.8 pd=242 ps=242
* Rt: w = 1.41 (its width adds no spread to the sheet's), 546 kohm: Rt*Ct = 5.1 us,
* t = 2.3 us at tt; with the settle filter's tf (0.11 to 0.18 us) the sum is
* centred in 2 to 3 us over the res_high_po spread (about 1.37 high to low at
* 27 C): 2.070 to 2.901 us over corners, crossings and supply ends (bench
* ready; 2360 um gave 2.083 to 2.919, review E6)
XRT VC DS VSS sky130_fd_pr__res_high_po w=1.41 l=2344
* MDIS: discharge switch, Ron ~2 kohm << Rt
XMDIS DS ARM VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MPRE: precharge while ARM is low, 9 pF in ~30 ns
XMPRE VC ARM VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.6 ps=20.6
* divider KT = 0.65*VDD (1 Mohm, 1.8 uA while EN is high), cut by MKD in power-down
XRK1 VDD KT VSS sky130_fd_pr__res_high_po w=0.35 l=350
XRK2 KT KB VSS sky130_fd_pr__res_high_po w=0.35 l=650
XMKD KB ENI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* comparator VC against KT: NMOS pair (inputs 1.05 to 1.3 V), 4/2 um for a
* ~1 mV offset (6 ns at the trip slope), tail Ic/2 from VN, PMOS mirror load.
* CO high while VC > KT, low once tripped.
XMKT CT VN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.2 ps=41.2
XMK1 CD VC CT VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK2 CO KT CT VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMKL1 CD CD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMKL2 CO CD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MPCO: CO held high in power-down (no tail), so READY stays low
XMPCO CO ENI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MPCR: CO held high while the core is not running (RUN low, no tail current),
* so a comparator without bias cannot raise READY on a supply ramp
XMPCR CO RUN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- core running: MRUN (an Ic copy) into RRUN (1.9 Mohm) holds RUN near VDD;
* with the core off RUN sits at VSS and MPCR (above) holds CO high
XMRUN RUN VP VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3
XRRUN RUN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1850

* ---- supply-good (review D2): G low = VDD above the trip, with hysteresis.
* No use of the core, so that an EN step is not delayed by the reference's
* start (docs/failures/iref-ready-integrator-startup.md). MD's gate sits on a
* tap a*VDD of its own divider (a = 0.451, 1 Mohm, 1.8 uA); MD turns on and
* pulls G down against RL once a*VDD passes its threshold at ~0.5 uA (0.63 to
* 0.73 V over the corners): VDD rising trip 1.26 to 1.52 V (bench supply, slow
* ramp), under 1.62 V at every corner. Once good, MH shorts RS1H: a = 0.501,
* falling trip 0.9 x the rising one (about 1.13 to 1.37 V, above a 1.0 V dip).
* Power-down: MKS opens the foot of the divider and of MD: no static path.
XRS1H VDD SH VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRS1 SH KS VSS sky130_fd_pr__res_high_po w=0.35 l=449
XRS2 KS KBS VSS sky130_fd_pr__res_high_po w=0.35 l=451
XMKS KBS ENI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MD: long (L = 4) for a small Vt mismatch and spread against its 2 um width
XMD G KS KBS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* RL: 2 Mohm pull-up, 0.9 uA when good; G settles in ~20 ns
XRL VDD G VSS sky130_fd_pr__res_high_po w=0.35 l=2000
* MH: hysteresis switch (on when good), off in power-down (GG high)
XMH SH GG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* GB = not G, GG = not GB (G buffered: high = supply low)
XG1P GB G VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG1N GB G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XG2P GG GB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2N GG GB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- settle filter: the timer stays precharged until the supply has been good
* for tf (0.11 to 0.18 us), so that VC starts from the settled VDD (a release on
* the edge itself would start VC low and end early). X is held at VSS while GG
* is high and charges from VDD through RF (290 kohm) into CF (NMOS gate, about
* 1 pF) once good: a start from a fixed level, so tf does not depend on VDD
* at the release (CF's C is lower below Vt; tf is trimmed by simulation).
* X is also held while the comparator does not read the precharged VC above
* KT (CO low with ARM low): below about 1.3 to 1.5 V the comparator's PMOS
* mirror has no headroom and CO reads "tripped" wrongly, so the release waits
* until the timer's own comparator works. RST = GG or (not CO and not ARM).
XN1P1 N1A CO VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1P2 N1 ARM N1A VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1N1 N1 CO VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN1N2 N1 ARM VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2P1 N2A GG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2P2 RSTB N1 N2A VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2N1 RSTB GG VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2N2 RSTB N1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN3P RST RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3N RST RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMXS XT RST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRF XT X VSS sky130_fd_pr__res_high_po w=1.41 l=1250
XCF VSS X VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=10 ad=3.77 as=3.77 pd=26.6 ps=26.6
XMXR X RST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* XB = not X: high until X passes the inverter's trip
XX1P XB X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XX1N XB X VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- ARM = NOR(ENB, GG, XB); NARM = not ARM; READY = NOR(CO, NARM)
XA1P A1 ENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA2P A2 GG A1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA3P ARM XB A2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA1N ARM ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XA2N ARM GG VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XA3N ARM XB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNAP NARM ARM VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNAN NARM ARM VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR1P R1 CO VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR2P READY NARM R1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR1N READY CO VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2N READY NARM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- estimated wire loads (ideal C) on internal nodes that will be wired
Cw_vn VN VSS 20f  $ estimated wire load (core, 5 output and copy gates)
Cw_vp VP VDD 30f  $ estimated wire load (core, 5 outputs, MRUN)
Cw_nr NR VSS 5f   $ estimated wire load
Cw_d2 D2 VSS 5f   $ estimated wire load
Cw_d5 D5 VSS 5f   $ estimated wire load
Cw_vbn VBN VSS 10f $ estimated wire load
Cw_s S VSS 3f     $ estimated wire load
Cw_vc VC VSS 5f   $ estimated wire load
Cw_kt KT VSS 3f   $ estimated wire load
Cw_ds DS VSS 2f   $ estimated wire load
Cw_co CO VSS 2f   $ estimated wire load
Cw_arm ARM VSS 5f $ estimated wire load
Cw_run RUN VSS 2f $ estimated wire load
Cw_ks KS VSS 3f   $ estimated wire load
Cw_g G VSS 3f     $ estimated wire load
Cw_x X VSS 3f     $ estimated wire load
.ends iref
