* ifamp: AC-coupled NMOS differential pair with res_high_po loads, 20 MHz IF.
* Used twice (the second stage limits). Design note: docs/ifamp.md.
* IBP takes 10 uA sourced by iref into the diode MD; the tail MT mirrors it x20.
* ENB high = power-down: MD's gate (IBP) tied to VSS (no tail, no bias branch),
* the bias PMOS gate and VCM (so the pair's gates, through RB) tied to VDD.
* The gates start high at enable, so the tail is in saturation as soon as its
* current comes, and the output common mode does not wait for the AC coupling.
* READY low (power-down and the start-up until iref's timer): each RB bypassed
* by an NMOS with its body on VCM, gate not-READY at VDD (reviews E3 and F2,
* fast settling): the gates follow VCM, their true final, so that when READY
* opens the switches nothing is left to settle through RB's slow coupling
* (docs/ifamp.md, settling).
.subckt ifamp INP INN OUTP OUTN VDD VSS IBP ENB READY wc=45 lrb=40 lrl=16 wcb=16 wsw=24 lp=0.15
* Instance sizes (um): wc = side of each coupling MIM Cc, lrb = length of RB,
* lrl = length of RL, wcb = side of each band MIM Cband, wsw = width of the
* RB bypass switch (below). The three stages in wurx_if (cells/wurx.spice)
* differ only in these (reviews D1, D8, docs/ifamp.md):
*   first  wc=45 lrb=300 lrl=24 wcb=11: Cc 4.05 pF, RB 300 kohm (tau about
*          1.3 us: a small residue of a burst's edges, which the middle
*          stage's gain follows), RL 4.2 kohm;
*   middle wc=45 lrb=100 lrl=24 wcb=11 lp=0.25: Cc 4.05 pF, RB 100 kohm (tau
*          about 435 ns; 200 kohm failed if_settle_mismatch), RL 4.2 kohm,
*          pair L 0.25 um (review D8: the sensitivity stretch; review F4:
*          the pair's L, about +1.2 dB; more gain here cost the -10 dBm off
*          edge, docs/ifamp.md);
*   last   wc=30 lrb=8 lrl=16 wcb=16 wsw=1: Cc 1.8 pF, RB 8 kohm (tau about
*          22 ns with the stage before's output: the residue of a full-scale
*          burst clears in 75 ns), RL 2.8 kohm, the limiting stage; its RB
*          bypass minimal.
* The defaults are the first cut's sizes (both stages alike, tau 172 ns), the
* first and middle stages' bypass (wsw = 24) and the pair length of the first
* and limiting stages (lp = 0.15: lp sets the pair's L only, never the replica MR's).

* ---- AC coupling: Cc with RB to VCM. Cg (pair gate with Miller) is 0.31 pF:
* Cc 4.05 pF loses 0.6 dB, 1.8 pF 1.4 dB.
XCP INP GP sky130_fd_pr__cap_mim_m3_1 w={wc} l={wc}          $ Cc, 2 fF/um2
XCN INN GN sky130_fd_pr__cap_mim_m3_1 w={wc} l={wc}          $ Cc
XRBP GP VCM VSS sky130_fd_pr__res_high_po_0p35 l={lrb}      $ RB, about 1 kohm/um
XRBN GN VCM VSS sky130_fd_pr__res_high_po_0p35 l={lrb}      $ RB
* fast-settle bypass of each RB while READY is low (reviews E3, F2): an
* nfet_01v8 (gate RDB = not READY, at VDD) with its body on VCM: it sits in
* its own p-well on VCM, isolated from the substrate by a deep n-well at VDD
* (the drawn block needs the deep n-well and its ring; docs/ifamp.md). With
* its body on VSS, VCM's 0.94 V of back bias lifts its Vt so that
* VDD - VCM = 0.68 V leaves it nearly off at ss_cold (326 kohm at 24/0.15,
* bench ifsw); on VCM it keeps its zero-bias Vt (0.79 V at ss_cold, 0.15 um)
* and conducts in moderate inversion. wsw/0.15 in two fingers, wsw = 24 at the
* first and middle stages: 4.5 kohm at ss_cold, 2.5 kohm at ss_hot (the
* switch alone, bench ifsw), the gate 10.2 kohm to VCM at the worst of 30
* mismatch samples at ss_cold (VCM's own mismatch, 18 mV sigma, moves it
* most), against the 20 kohm the settling needs (rows if_switch_on and
* if_switch_on_mismatch: 86 ns with the gate's 4.3 pF). L = 0.15: at ss_cold
* half the gate area of L = 0.5 for the same resistance (16/0.5 is
* 4.2 kohm on 8 um2, 24/0.15 4.5 kohm on 3.6 um2), and its channel charge is
* what kicks the gates at the release. The last stage (wsw = 1,
* cells/wurx.spice) has RB = 8 kohm, 17 ns on its own: its switch is kept
* minimal, since its kick reaches IFO and DET directly (THR +0.40 mV at
* ff_hot with wsw = 24 there, -0.15 mV with 1; a scratch copy of bench
* settle). Off in use: gate at 0 V, both ends near VCM (Vgs about -0.94 V;
* 0.3 pA with 0.3 V across at ss_cold, 3.3 pA at 85 C); in power-down it is
* off with gate, ends and well at VDD. In use the switch and its dummy add
* about 50 fF to each gate (by hand): -0.12 dB on the first stage's gain (bench
* modelif, tt).
* Weighed and left out: a PMOS in parallel (review E3's 10/0.35, gate READY,
* body on VCM, making a transmission gate): 242 kohm at ss_cold, where the
* bypass is needed, and on READY's slow edge (six such gates on it: 19.6 ns
* against 11.7 ns, 10 to 90 %, ss_cold) it opened first and lifted VCM and
* the first gates by about 1.3 mV before READY, left to settle through RB.
* Tried first and dropped: a native 3.3 V NMOS with its gate at VDD, outside
* the statement of work's devices, with thick-oxide layers in a 1.8 V macro
* (docs/failures/if-settle-switch-off-cold.md).
XSWNP GP RDB VCM VCM sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 nf=2 ad={0.145*wsw} as={0.145*wsw} pd={wsw+0.58} ps={wsw+0.58} $ RB bypass (p-well on VCM in deep n-well)
XSWNN GN RDB VCM VCM sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 nf=2 ad={0.145*wsw} as={0.145*wsw} pd={wsw+0.58} ps={wsw+0.58} $ RB bypass (p-well on VCM in deep n-well)
* dummies on the gate side, source and drain on the gate, driven by RD (READY
* through two inverters, rising after RDB has fallen and the switch is off):
* they take back the switch's channel charge that the gate side gets. 7/12 of
* the switch, not a half: while the switch turns off, part of the VCM side's
* charge reaches the gates too (VCM dips by its stacks' 6.6 kohm). Set in a
* scratch copy of bench settle (first gates' common mode 22 ns after READY:
* -1.30 / -3.34 mV with half, +0.55 / +0.01 mV with 7/12, ss_cold / ff_hot;
* +10.0 / +16.6 mV with a full-size one). In use each is a MOS capacitor from
* the gate to RD.
XDNP GP RD GP VCM sky130_fd_pr__nfet_01v8 w={7*wsw/12} l=0.15 ad={0.29*7*wsw/12} as={0.29*7*wsw/12} pd={7*wsw/6+0.58} ps={7*wsw/6+0.58} $ dummy of XSWNP (same p-well)
XDNN GN RD GN VCM sky130_fd_pr__nfet_01v8 w={7*wsw/12} l=0.15 ad={0.29*7*wsw/12} as={0.29*7*wsw/12} pd={7*wsw/6+0.58} ps={7*wsw/6+0.58} $ dummy of XSWNN (same p-well)
* RDB = not READY, RD = not RDB. XRDN at 0.5/2 lets RDB fall in 5 ns (10 to
* 90 %; 1.7 ns at 1/0.15) so that VCM's stacks take more of the switch's
* charge while the gates still follow VCM: at the release VCM dips 49 mV
* against 77 and 88 mV, the first gates' common mode 15 and 26 mV against 20
* and 35 mV (ss_cold, ff_hot; the scratch copy of bench settle), gone within
* 22 ns. Each PMOS at L = 0.35: off in use or in power-down with VDD across
* it, the project's leakage rule.
XRDN RDB READY VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ RDB = not READY, slow fall
XRDP RDB READY VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ RDB = not READY
XRD2N RD RDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ RD = not RDB
XRD2P RD RDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ RD = not RDB

* ---- pair: 100 uA each; W = 150 puts it near weak inversion, gm/Id about
* 20 (gm about 2.2 mS at tt). L = lp: 0.15 (W/L 1000) at the first and limiting stages,
* for the least gate C; 0.25 (W/L 600) at the middle stage (review
* F4): ro 30 kohm against 10 kohm at 0.15 (tt; short-channel DIBL), so RL,
* not ro, sets their gain, for 0.17 pF of Cgg against 0.08 pF and gm within
* 1 % (0.18 um, the kit's next bin, gave 17 kohm; docs/ifamp.md).
* M1's drain is OUTN so that OUTP-OUTN follows INP-INN (non-inverting).
XM1 OUTN GP S VSS sky130_fd_pr__nfet_01v8 w=150 l={lp} nf=15 ad=21.75 as=21.75 pd=179 ps=179   $ pair, 15 fingers of 10 um
XM2 OUTP GN S VSS sky130_fd_pr__nfet_01v8 w=150 l={lp} nf=15 ad=21.75 as=21.75 pd=179 ps=179   $ pair

* ---- loads: RL = 2.8 kohm at l=16 (w=2), with the pair's ro = 11 k:
* gain gm*(RL||ro) = 2.28m*2.24k = 5.1 at the gate; the first stage's
* 4.2 kohm (l=24) wins back the second stage's coupling loss.
* Limited swing per side is near Id*RL (the ratio of gain to swing is gm/Id,
* so +13 dB cannot limit at 60-100 mV per side, see docs/ifamp.md).
XRLP VDD OUTP VSS sky130_fd_pr__res_high_po w=2 l={lrl}     $ RL, 175 ohm/um
XRLN VDD OUTN VSS sky130_fd_pr__res_high_po w=2 l={lrl}     $ RL
* band limit: (RL||ro)*(Cband + own and next-stage load): -3 dB at 62 MHz
* (first, 0.24 pF) and 128 MHz (second, 0.51 pF, envdet as load) at tt
XCBP OUTP VSS sky130_fd_pr__cap_mim_m3_1 w={wcb} l={wcb}       $ Cband
XCBN OUTN VSS sky130_fd_pr__cap_mim_m3_1 w={wcb} l={wcb}       $ Cband

* ---- tail: 20 x MD at the same L and current density (200 uA)
XMT S IBP VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=11.6 pd=98 ps=98     $ tail 200 uA, 8 fingers of 10 um
XMD IBP IBP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ diode for the 10 uA from iref (about 0.72 V at tt)

* ---- pair bias VCM = Vgs(MR) + 10 uA * RX. MR is the pair at its current density
* (15/150 of its width at 10/100 of its current) and its source sits near the
* pair's, so the pair's source is about 10 uA*RX = 0.3 V: the tail's headroom.
* MR stays at L = 0.15 when the pair is at 0.25 (review F4): VCM, and with it
* the RB bypass's overdrive VDD - VCM (rows if_switch_on), stays where it was;
* the longer pair's Vgs is about 60 mV more, taken from the tail's headroom
* (tail Vds 0.20 V at ss_cold against its Vdsat 0.10 V, docs/ifamp.md).
* After enable VCM falls from VDD with tau = (RX + 1/gm(MR))*2*(Cc+Cg), 0.28 us
* with 4 pF Cc; the first stage's gates follow with its tau.
XMS PB IBP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ 10 uA sink (= MD)
XMP1 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16  $ PMOS diode, 10 uA
XMP2 VCM PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 10 uA into the bias stack
XMR VCM VCM SX VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=2 ad=2.18 as=2.18 pd=19 ps=19 $ replica of the pair, 10 uA
XRX SX SY VSS sky130_fd_pr__res_high_po_0p35 l=30        $ RX 30 kohm: 0.3 V at 10 uA
XMSY SY ENL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ cuts the stack in power-down (VCM high); about 0.3 kohm on
XCV VCM VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10         $ 0.2 pF: holds VCM against the gates' 20 MHz kick
* VCM's second stack (review E3): a copy of the bias stack at four times the
* current (40 uA) in parallel, on while enabled, so VCM's impedance is about
* 6.6 kohm instead of 33 kohm and it sinks 50 uA instead of 10 while the RB
* bypass drains the coupling caps through it at start-up (with 10 uA alone
* the caps' charge lifted VCM by 0.3 V and left it 17 mV high at 2.8 us,
* bench settle ss_cold). Same current density and I*RX as MR/RX, so the same
* VCM (RXF's length trimmed to it in bench settle). Cut at READY first, its
* top opened before its foot and VCM dipped 85 to 145 mV at the release
* (2.09 % at 3.1 us, ss_cold): it stays on, 40 uA a stage
* (docs/failures/if-settle-switch-body.md). Even disconnected cleanly at READY
* (review F2, a scratch try), it leaves the gates at both stacks' joint level,
* which the slow stack alone misses by their offset and mismatch: up to
* 2.16 % over 30 samples at ss_hot, settling through RB (docs/ifamp.md).
* MSF cuts it in power-down, where VCM is tied to VDD (MP2F is off there with
* PB).
XMP2F VCM PB VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64 $ 4 x MP2: 40 uA
XMRF VCM VCM SXF VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=8 ad=8.7 as=8.7 pd=76 ps=76    $ 4 x MR
XRXF SXF SYF VSS sky130_fd_pr__res_high_po_0p35 l=6.95     $ RX/4 (trimmed in bench settle so that both stacks give one VCM)
XMSF SYF ENL VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cut in power-down (4 x MSY)

* ---- power-down (PMOS at L = 0.3: at L = 0.15 an off PMOS leaks 52 nA/um at ff_hot)
XMPD1 IBP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ties MD/MT/MS gate low
XMPD2 VCM ENL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ties VCM (pair gates via RB) high
XMPD3 PB ENL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ties PMOS bias gate high
XMI1 ENL ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ENL = not ENB
XMI2 ENL ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ ENL = not ENB

* ---- estimated wire loads (schematic, until drawn)
Cw_gp GP VSS 5f   $ estimated wire load
Cw_gn GN VSS 5f   $ estimated wire load
Cw_s S VSS 10f    $ estimated wire load
Cw_vcm VCM VSS 5f $ estimated wire load
Cw_pb PB VSS 3f   $ estimated wire load
Cw_sx SX VSS 2f   $ estimated wire load
Cw_sy SY VSS 1f   $ estimated wire load
Cw_enl ENL VSS 2f $ estimated wire load
Cw_rdb RDB VSS 3f $ estimated wire load
Cw_rd RD VSS 3f   $ estimated wire load
Cw_pw VCM VDD 20f $ estimated: the switches' p-well (on VCM) to its deep n-well (VDD), about 120 um2
Cw_op OUTP VSS 10f $ estimated wire load
Cw_on OUTN VSS 10f $ estimated wire load
.ends ifamp
