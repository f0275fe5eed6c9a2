* envdet: source-follower squaring envelope detector with a replica threshold.
* Design note: docs/envdet.md.
* INP/INN: the second ifamp's outputs. DET: the followers' common source with
* CD. THR: a replica pair at the IF common mode (mid-point of RCM) into CR with
* the same C/I as DET (R5), at a lower current density, so THR = baseline + Voff.
* FLAG high adds the leg MH to THR's sink: THR moves down by the hysteresis h.
* IBP takes 10 uA from iref. ENB high: sinks off (IBP low), DET and THR tied to
* VDD (so the followers, whose gates sit at VDD in power-down, carry no current).
.subckt envdet INP INN FLAG DET THR VDD VSS IBP ENB

* ---- detector: two followers into DET, 10 uA each; W/L = 80 keeps them near
* weak inversion (gm/Id about 22 at tt), so the step follows the square law
* at small swing and the peak at large swing.
XMF1 VDD INP DET VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=6.4 as=6.4 pd=52 ps=52   $ follower, 4 fingers of 10 um
XMF2 VDD INN DET VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=6.4 as=6.4 pd=52 ps=52   $ follower
* CD sets the envelope pole (gm+gmb)/CD: 2 x 0.27 mS over 5.4 pF plus gates and
* wire: 15 MHz at tt, 12 MHz at ss_hot (tau 10 to 13 ns; docs/envdet.md)
XCD DET VSS sky130_fd_pr__cap_mim_m3_1 w=52 l=52           $ CD 5.4 pF
XMSD DET IBP VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=2.32 pd=19 ps=19  $ 20 uA sink = 2 x MD

* ---- replica: two followers at the IF common mode, 5 uA each, at 1/1.6 of
* the detector's current density: Voff = U*ln(1.6) = 17 mV at tt, where
* U = I/(gm+gmb) is the source-referred slope (37 mV at tt, 32 to 43 mV).
* (The window of docs/cmp.md sets Voff: 3 sigma + h below it, the ripple and
* 3 sigma above it, inside the smallest step.)
XRC1 INP CMX VSS sky130_fd_pr__res_high_po_0p35 l=100      $ RCM 100 kohm: mid-point of INP/INN
XRC2 INN CMX VSS sky130_fd_pr__res_high_po_0p35 l=100      $ RCM 100 kohm
XMR1 VDD CMX THR VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=5.1 as=5.1 pd=42 ps=42   $ replica follower, 5 uA
XMR2 VDD CMX THR VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=5.1 as=5.1 pd=42 ps=42   $ replica follower, 5 uA
XCR THR VSS sky130_fd_pr__cap_mim_m3_1 w=37 l=37           $ CR 2.7 pF = CD/2 at half the current (same C/I, R5)
XMSR THR IBP VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6    $ 10 uA sink = MD

* ---- hysteresis leg: FLAG high adds 1.9 uA to THR's 10 uA:
* h = U*ln(1.19) = 6.5 mV at tt (5.3 mV seen in the burst, docs/envdet.md)
XMHS THR FLAG HX VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ FLAG switch, small for little charge
XMH HX IBP VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.44 as=0.44 pd=3.58 ps=3.58     $ 1.9 uA leg (0.19 x MD)

* ---- bias
XMD IBP IBP VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6     $ diode for the 10 uA from iref; L = 2 for matching of the sinks

* ---- power-down (PMOS at L = 0.3: at L = 0.15 an off PMOS leaks 52 nA/um at ff_hot)
XMPD1 IBP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks off
XMPD2 DET ENL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DET tied high
XMPD3 THR ENL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ THR tied high
XMI1 ENL ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ENL = not ENB
XMI2 ENL ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ ENL = not ENB

* ---- estimated wire loads (schematic, until drawn)
Cw_cmx CMX VSS 5f  $ estimated wire load
Cw_hx HX VSS 1f    $ estimated wire load
Cw_det DET VSS 10f $ estimated wire load
Cw_thr THR VSS 10f $ estimated wire load
Cw_enl ENL VSS 2f  $ estimated wire load
.ends envdet
