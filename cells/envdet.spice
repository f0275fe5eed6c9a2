* envdet: source-follower squaring envelope detector, a 40 MHz notch, and a
* replica threshold. Design note: docs/envdet.md.
* INP/INN: the last ifamp's outputs. GFP/GFN: the followers' gates, AC-coupled
* from INP/INN through Cc (review F1) and held at CMX, the IF common mode
* (mid-point of RCM): tied to it while READY is low, through 0.6 Mohm after.
* DETA: the followers' common source with CD (the envelope's first pole).
* DET: DETA through a twin-T notch at the IF's second harmonic (review E4),
* the comparator's input. THR: a replica pair on CMX, the followers' DC level,
* into CR with the same C/I as DETA (R5), at a lower current density, so
* THR = baseline + Voff.
* FLAG high adds the leg MH to THR's sink: THR moves down by the hysteresis h.
* IBP takes 10 uA from iref. ENB high: sinks off (IBP low), DETA, DET and THR
* tied to VDD (so the followers and the replica, whose gates sit at VDD in
* power-down through RCM and the READY switches, carry no current).
.subckt envdet INP INN FLAG DET THR VDD VSS IBP ENB READY

* ---- detector: two followers into DETA, 12 uA each; W/L = 80 keeps them near
* weak inversion (gm/Id about 22 at tt), so the step follows the square law
* at small swing and the peak at large swing.
XMF1 VDD GFP DETA VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=6.4 as=6.4 pd=52 ps=52   $ follower, 4 fingers of 10 um
XMF2 VDD GFN DETA VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=6.4 as=6.4 pd=52 ps=52   $ follower
* ---- AC coupling of the followers (review F1). DC-coupled, the limiting
* stage's output offset d (sigma 6 to 9 mV) made the squarer's output carry
* the IF fundamental, d times the amplitude, which the notch (tuned to
* 2 x IF) passes: the ripple at DET reached 0.94 h over mismatch
* (docs/failures/envdet-if-offset-ripple.md). Through Cc both gates rest at
* CMX whatever INP - INN is at DC; what is left is the followers' own Vt
* mismatch (0.53 mV, docs/envdet.md).
* Cc against the gate's own load Cg (about 0.1 pF): 3 % of the swing.
* While READY is low (power-down and the start-up) MZP/MZN tie the gates to
* CMX (about 20 kohm with Cc: 80 ns), so Cc takes up the IF outputs' offset
* before READY. After READY the gates hang on CMX through RG1 + RG2 = 0.6
* Mohm (tau 2.2 us, high pass 70 kHz). Not shorter: a keyed strong tone
* leaves a DC tail at INP - INN after each burst (the limiting stage's
* residue, some 30 mV us), and Cc, charged by it, holds the gates apart at
* rest (DET up by U ln cosh(d/2U)); with 0.2 Mohm alone the off edge of a
* -10 dBm train grew to 204.6 ns by the tenth burst at ss_hot. Not longer:
* DETA's step kicks the gates' common mode up through Cgs a little more at
* each burst than its fall takes back, and that charge must leave between
* bursts; with 2 Mohm the tenth off edge at ss_cold was 201.9 ns
* (docs/failures/envdet-ac-coupling-creep.md). RG1 at the gate keeps RG2's
* poly capacitance (about 0.1 pF a side) off it; RG1 + RG2, which load
* INP/INN through Cc, are 0.3 % of RL || ro. No DC current in RG or MZ.
* Bottom plates (c1) on INP/INN, the low-impedance side.
XCFP GFP INP sky130_fd_pr__cap_mim_m3_1 w=42.4 l=42.4       $ Cc 3.6 pF
XCFN GFN INN sky130_fd_pr__cap_mim_m3_1 w=42.4 l=42.4       $ Cc 3.6 pF
XRGP GFP BGP VSS sky130_fd_pr__res_high_po_0p35 l=179       $ RG1 200 kohm, at the gate
XRGN GFN BGN VSS sky130_fd_pr__res_high_po_0p35 l=179       $ RG1 200 kohm, at the gate
XRBP BGP CMX VSS sky130_fd_pr__res_high_po_0p35 l=359       $ RG2 400 kohm
XRBN BGN CMX VSS sky130_fd_pr__res_high_po_0p35 l=359       $ RG2 400 kohm
XMZP GFP READY CMX VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gates to CMX while READY is low (Vsg = CMX, 1.27 V or more)
XMZN GFN READY CMX VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small: little charge into the gates at READY
* CD with the notch's 0.8 pF (2C + C + C, seen at the envelope's frequencies)
* is 5.44 pF. The sink is 24 uA (1.2 x the first 20 uA, review F1): the off
* edge's ramp I/C is 1.2 x faster, which wins back what the AC coupling's
* creep costs in a long strong train (docs/failures/envdet-ac-coupling-creep.md);
* the envelope pole 2 (gm+gmb)/C is about 18 MHz at tt and the 40 MHz ripple
* at DETA (I/C between peaks) 1.2 x larger. CD alone holds DETA between the
* 40 MHz peaks (the notch's input is some 20 kohm there).
XCD DETA VSS sky130_fd_pr__cap_mim_m3_1 w=48 l=48           $ CD 4.6 pF
XMSD DETA IBP VSS VSS sky130_fd_pr__nfet_01v8 w=19.2 l=2 nf=2 ad=2.78 as=2.78 pd=22.4 ps=22.4  $ 24 uA sink = 2.4 x MD

* ---- twin-T notch DETA -> DET (review E4): the ripple at DETA is 40 MHz, the
* IF's second harmonic, 35 to 60 % of the step near the sensitivity, against
* h of 4 to 7 mV. The notch takes it down 9 to 58x over the corners' RC
* spread (kit: R +-15 %, C +-11 %) for about the delay of one 15 ns pole (its
* low pole, 0.27 f0), where a single RC pole of the same delay took it down 4
* to 6x (back, docs/envdet.md). f0 = 1/(2 pi R C) = 36.6 MHz at tt, under
* 40 MHz: RC low (ff_hot) moves it up, RC high (ss_hot) down, and the two
* corners' attenuation is balanced. The shunt legs (2C, R/2) return to VDD,
* not VSS: DETA and THR follow VDD one to one (the IF outputs hang from VDD
* through RL, the followers and the replica follow them), so with the legs on
* VDD a supply step moves the whole notch with them and DET keeps up with THR;
* legs on VSS made DET lag a 0.1 us supply dip by some 0.1 V and FLAG pulse
* (docs/failures/envdet-notch-supply-lag.md). For the signal VDD and VSS are
* both AC ground. No DC current flows in R; the
* comparator's gate is the load. THR has
* no notch: it carries no ripple, and a resistor on it let the comparator's
* kickback pull it 14 mV low at the off edge (docs/failures/envdet-thr-kickback.md).
XTR1 DETA NTA VSS sky130_fd_pr__res_high_po_0p35 l=18.5     $ R 21.8 kohm
XTR2 NTA DET VSS sky130_fd_pr__res_high_po_0p35 l=18.5      $ R 21.8 kohm
XTC3 NTA VDD sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1       $ 2C 0.4 pF, to VDD (below)
XTC1 DETA NTB sky130_fd_pr__cap_mim_m3_1 w=10 l=10          $ C 0.2 pF
XTC2 NTB DET sky130_fd_pr__cap_mim_m3_1 w=10 l=10           $ C 0.2 pF
XTR3 NTB VDD VSS sky130_fd_pr__res_high_po_0p35 l=8.7       $ R/2 10.9 kohm, to VDD (below)

* ---- replica: two followers at the IF common mode, 6 uA each, at 1/1.6 of
* the detector's current density: Voff = U*ln(1.6) = 17 mV at tt, where
* U = I/(gm+gmb) is the source-referred slope (37 mV at tt, 32 to 43 mV).
* (The window of docs/cmp.md sets Voff: 3 sigma + h below it, the ripple and
* 3 sigma above it, inside the smallest step.)
XRC1 INP CMX VSS sky130_fd_pr__res_high_po_0p35 l=100      $ RCM 100 kohm: mid-point of INP/INN
XRC2 INN CMX VSS sky130_fd_pr__res_high_po_0p35 l=100      $ RCM 100 kohm
XMR1 VDD CMX THR VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=5.1 as=5.1 pd=42 ps=42   $ replica follower, 6 uA
XMR2 VDD CMX THR VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=5.1 as=5.1 pd=42 ps=42   $ replica follower, 6 uA
* CR/12 uA = (CD + the notch's 0.8 pF)/24 uA (same C/I, R5). No notch on THR:
* the followers' 3 kohm hold it against the comparator's kickback. The
* replica's gates sit on CMX directly: on a supply edge the followers' gates
* follow INP/INN through Cc and CMX through RCM, DET keeps up with THR (bench
* supply, docs/envdet.md).
XCR THR VSS sky130_fd_pr__cap_mim_m3_1 w=37 l=37           $ CR 2.7 pF = (CD + 0.8 pF)/2 at half the current
XMSR THR IBP VSS VSS sky130_fd_pr__nfet_01v8 w=9.6 l=2 ad=2.78 as=2.78 pd=19.8 ps=19.8    $ 12 uA sink = 1.2 x MD

* ---- hysteresis leg: FLAG high adds 2.28 uA to THR's 12 uA:
* h = U*ln(1.19) = 6.5 mV at tt (5.2 mV at rest, slicer, docs/envdet.md)
XMHS THR FLAG HX VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ FLAG switch, small for little charge
XMH HX IBP VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=2 ad=0.52 as=0.52 pd=4.18 ps=4.18     $ 2.28 uA leg (0.19 x MSR)

* ---- bias
XMD IBP IBP VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6     $ diode for the 10 uA from iref; L = 2 for matching of the sinks

* ---- power-down (PMOS at L = 0.3: at L = 0.15 an off PMOS leaks 52 nA/um at ff_hot)
XMPD1 IBP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks off
XMPD2 DETA ENL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DETA (and DET through 2R) tied high
XMPD3 THR ENL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ THR tied high
XMI1 ENL ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ENL = not ENB
XMI2 ENL ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ ENL = not ENB

* ---- estimated wire loads (schematic, until drawn)
Cw_cmx CMX VSS 5f  $ estimated wire load
Cw_gfp GFP VSS 3f  $ estimated wire load
Cw_gfn GFN VSS 3f  $ estimated wire load
Cw_bgp BGP VSS 2f  $ estimated wire load
Cw_bgn BGN VSS 2f  $ estimated wire load
Cw_bpp INP VSS 60f $ estimated: Cc's bottom plate (met3) to substrate, twice Magic's sky130A figure (12.4 aF/um2, 41 aF/um: 29 fF)
Cw_bpn INN VSS 60f $ estimated: Cc's bottom plate (met3) to substrate, twice Magic's sky130A figure (12.4 aF/um2, 41 aF/um: 29 fF)
Cw_hx HX VSS 1f    $ estimated wire load
Cw_det DETA VSS 10f $ estimated wire load
Cw_thr THR VSS 10f $ estimated wire load
Cw_det2 DET VSS 5f $ estimated wire load
Cw_nta NTA VSS 2f $ estimated wire load
Cw_ntb NTB VSS 2f $ estimated wire load
Cw_enl ENL VSS 2f  $ estimated wire load
.ends envdet
