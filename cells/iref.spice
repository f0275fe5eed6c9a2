* iref: weak-inversion beta-multiplier current reference for wurx, with
* start-up, EN buffers (ENI = buffered EN, ENB = inverse), output mirrors and
* the READY timer. Equations and simulated figures: docs/iref.md.
*
* Core: I = n*UT*ln(K)/R, K = 8 (M2 = 8 x M1), R = res_high_po.
* Outputs: IBN_LNA sinks 4 x Ic, IBP_* source 4 x Ic each (Ic = core branch).
* Power-down (EN low): VP tied to VDD, VN tied to VSS, start-up node and timer
* node F tied low, timer cap precharged to VDD: no bias path, no floating gate.
* Junction areas: 0.29 um diffusion each side of a finger (ad = as = 0.29*W,
* pd = ps = 2*(W + 0.29*nf)), the same rule for every device.
*
.subckt iref VDD VSS EN ENI ENB READY IBN_LNA IBP_IF1 IBP_IF2 IBP_DET IBP_CMP

* ---- enable buffers: EN -> ENB (inverse) -> ENI (buffered EN), rail to rail
* sized to drive the other blocks' switch gates (a few hundred fF) in ~1 ns.
* Every PMOS here and in the switches has L >= 0.35: at L = 0.15 the ff_hot
* off-state leakage is ~57 nA/um (scratch run), at 0.35 under 0.1 pA/um.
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
* an ideal 0.75 V gate, scratch runs; 0.9 % in the cell with VBN below)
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
* power-down: each IBP_* (the block's NMOS diode gate) tied to VSS by ENB
XMPO1 IBP_IF1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPO2 IBP_IF2 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPO3 IBP_DET ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPO4 IBP_CMP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* IBN_LNA: 4 x M1 -> 10 uA sunk from the LNA's PMOS diode (one trim unit at
* 10 uA: review D4, the larger unit halves the mirror's mismatch); W = 168
* (4 x 40 + 5 %) for its lower Vds under the cascode MC5 (gate VBN), needed as
* the LNA node moves with VDD
XMO5 D5 VN VSS VSS sky130_fd_pr__nfet_01v8 w=168 l=1 nf=16 ad=48.7 as=48.7 pd=346 ps=346
XMC5 IBN_LNA VBN D5 VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=165 ps=165

* ---- READY timer: Ct precharged to VDD while EN is low, discharged through
* Rt = RA + RB when EN is high; the tap (RB/Rt of VC) drives MDET, whose trip
* level is Vdet = Vgs(Ib) + Ib*R2. READY rises at t = Rt*Ct*ln(VDD/Vtrip),
* Vtrip = Vdet*Rt/RB. See docs/iref.md for why the trip is absolute.
XCT VC VSS sky130_fd_pr__cap_mim_m3_1 w=46 l=46
XRA VC TAP VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRB TAP DS VSS sky130_fd_pr__res_high_po w=0.35 l=920
* MDIS: discharge switch, Ron of a few kohm << Rt = 1.1 Mohm
XMDIS DS ENI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MPRE: precharge in power-down, 4 pF to within 1 % of VDD in ~50 ns
XMPRE VC ENI VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.6 ps=20.6
* detector: MDET (W/L = 1 at Ib = 0.5 uA) degenerated by R2, loaded by MLD
XMDET F TAP E VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2 E VSS VSS sky130_fd_pr__res_high_po w=0.35 l=520
* MLD: Ic/5 (W = 8): small, so its drain edge at the trip hardly moves VP
XMLD F VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
* MFR: holds F low in power-down, so READY falls at once with EN
XMFR F ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* start-up blanking: Q is kicked high with S but discharged ~10x slower (MQD =
* 1/10 of M1 at L = 1); MFQ holds F low while Q is high, so the VP overshoot of
* the start-up (MLD well above Ib) cannot lift F before the core has settled.
XCQ ENI Q sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMQD Q VN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQR Q ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFQ F Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* READY buffer: two inverters
XIR1P FB F  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIR1N FB F  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIR2P READY FB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XIR2N READY FB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- estimated wire loads (ideal C) on internal nodes that will be wired
Cw_vn VN VSS 20f  $ estimated wire load (core, 5 output and copy gates)
Cw_vp VP VDD 30f  $ estimated wire load (core, 4 outputs, MLD)
Cw_nr NR VSS 5f   $ estimated wire load
Cw_d2 D2 VSS 5f   $ estimated wire load
Cw_d5 D5 VSS 5f   $ estimated wire load
Cw_vbn VBN VSS 10f $ estimated wire load
Cw_s S VSS 3f     $ estimated wire load
Cw_vc VC VSS 5f   $ estimated wire load
Cw_tap TAP VSS 3f $ estimated wire load
Cw_ds DS VSS 2f   $ estimated wire load
Cw_e E VSS 3f     $ estimated wire load
Cw_f F VSS 3f     $ estimated wire load
Cw_q Q VSS 3f     $ estimated wire load
Cw_fb FB VSS 2f   $ estimated wire load
.ends iref
