* ifamp: AC-coupled NMOS differential pair with res_high_po loads, 20 MHz IF.
* Used twice (the second stage limits). Design note: docs/ifamp.md.
* IBP takes 10 uA sourced by iref into the diode MD; the tail MT mirrors it x20.
* ENB high = power-down: MD's gate (IBP) tied to VSS (no tail, no bias branch),
* the bias PMOS gate and VCM (so the pair's gates, through RB) tied to VDD.
* The gates start high at enable, so the tail is in saturation as soon as its
* current comes, and the output common mode does not wait for the AC coupling.
* READY low (power-down and the start-up until iref's timer): each RB bypassed
* by a native NMOS switch (gate not-READY at VDD; reviews E3 and F2, fast
* settling): the gates follow VCM, their true final, so that when READY opens
* the switches nothing is left to settle through RB's slow coupling
* (docs/ifamp.md, settling).
.subckt ifamp INP INN OUTP OUTN VDD VSS IBP ENB READY wc=45 lrb=40 lrl=16 wcb=16
* Instance sizes (um): wc = side of each coupling MIM Cc, lrb = length of RB,
* lrl = length of RL, wcb = side of each band MIM Cband. The three stages in
* wurx_if (cells/wurx.spice) differ only in these (reviews D1, D8, docs/ifamp.md):
*   first  wc=45 lrb=300 lrl=24 wcb=11: Cc 4.05 pF, RB 300 kohm (tau about
*          1.3 us: a small residue of a burst's edges, which the middle
*          stage's gain follows), RL 4.2 kohm;
*   middle wc=45 lrb=100 lrl=24 wcb=11: Cc 4.05 pF, RB 100 kohm (tau about
*          435 ns), RL 4.2 kohm (review D8: the sensitivity stretch);
*   last   wc=30 lrb=8 lrl=16 wcb=16: Cc 1.8 pF, RB 8 kohm (tau about 22 ns
*          with the stage before's output: the residue of a full-scale burst
*          clears in 75 ns), RL 2.8 kohm, the limiting stage.
* The defaults are the first cut's sizes (both stages alike, tau 172 ns).

* ---- AC coupling: Cc with RB to VCM. Cg (pair gate with Miller) is 0.31 pF:
* Cc 4.05 pF loses 0.6 dB, 1.8 pF 1.4 dB.
XCP INP GP sky130_fd_pr__cap_mim_m3_1 w={wc} l={wc}          $ Cc, 2 fF/um2
XCN INN GN sky130_fd_pr__cap_mim_m3_1 w={wc} l={wc}          $ Cc
XRBP GP VCM VSS sky130_fd_pr__res_high_po_0p35 l={lrb}      $ RB, about 1 kohm/um
XRBN GN VCM VSS sky130_fd_pr__res_high_po_0p35 l={lrb}      $ RB
* fast-settle bypass of each RB while READY is low (review F2): a native NMOS
* (nfet_03v3_nvt, Vt about 0 V: -0.24 V at ff_hot to +0.03 V at ss_cold
* with VCM's 0.94 V of back bias), gate RDB = not READY at VDD. Its overdrive
* is VDD - VCM - Vt, at least 0.66 V (ss_cold, VDD 1.62 V; VCM is a Vgs plus
* 0.3 V, not a share of VDD): 2/0.5 is 1.2 kohm at ss_cold, 1.3 kohm at tt
* and 2.1 kohm at ss_hot (bench ifsw, the switch alone; docs/ifamp.md), so
* the gates follow VCM within 10 ns. The PMOS it replaces (10/0.35, gate
* READY at 0 V, body on VCM) had only VCM as its Vsg, hardly over |Vtp| cold:
* 242 kohm at ss_cold, 13 kohm at tt, and the first gates sat 14 mV above
* their final at READY (docs/failures/if-settle-switch-off-cold.md). Off in
* use its gate is at 0 V with both ends near VCM (Vgs about -0.94 V, 0.7 V or
* more under Vt: 1.5 pA with 0.3 V across); in power-down it is on with both
* ends at VDD. L = 0.5, the device's least: about 3 fF of channel.
XSWP GP RDB VCM VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ RB bypass
XSWN GN RDB VCM VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ RB bypass
* half-size dummies on the gate side, source and drain on the gate, driven by
* RD (READY again, one inverter after RDB so that both edges are sharp): at
* READY's release they take back the half of the switch's channel charge that
* the gate side gets; the VCM side's half is absorbed by VCM's stacks within
* a few ns. Release kick (bench settle, READY's 7 to 11 ns edge): first gates
* -5.96 mV common mode without them, -2.91 mV with them (ff_hot), -4.37 and
* -3.40 mV (ss_cold). In use each is a 1.5 fF MOS capacitor from GP to RD.
XDP GP RD GP VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy, half of XSWP
XDN GN RD GN VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy, half of XSWN
* RDB = not READY, RD = not RDB (each PMOS at L = 0.35: off in use or in
* power-down with VDD across it, the project's leakage rule)
XRDN RDB READY VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ RDB = not READY
XRDP RDB READY VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ RDB = not READY
XRD2N RD RDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ RD = not RDB
XRD2P RD RDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ RD = not RDB

* ---- pair: 100 uA each; W/L = 1000 puts it near weak inversion,
* gm/Id about 20 (gm about 2 mS at tt); L = 0.15 for the least gate C.
* M1's drain is OUTN so that OUTP-OUTN follows INP-INN (non-inverting).
XM1 OUTN GP S VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=15 ad=21.75 as=21.75 pd=179 ps=179   $ pair, 15 fingers of 10 um
XM2 OUTP GN S VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=15 ad=21.75 as=21.75 pd=179 ps=179   $ pair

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
Cw_op OUTP VSS 10f $ estimated wire load
Cw_on OUTN VSS 10f $ estimated wire load
.ends ifamp
