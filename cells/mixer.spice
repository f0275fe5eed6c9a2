* mixer: single-balanced passive NMOS mixer. Cc couples the LNA output (RF)
* to the switch node RFM, biased near 0.25 V by a divider that is cut in
* power-down; LOP and LON (0..vdd square) switch RFM to IFP and IFN, whose
* iffilt RC holds each half-cycle average (4/pi differential, R4).
* ENI is not used inside (kept for the fixed port list). READY (from iref's
* timer) low: a copy of the bias divider at a fifth of its impedance holds RFM
* while the IF chain settles (review E3, docs/mixer.md).
.subckt mixer RF LOP LON IFP IFN VDD VSS ENI ENB READY
* Cc 1 pF: 65 ohm at 2.45 GHz, small against the 4 kohm filter path it feeds.
XCC RF RFM sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
* switches 4/0.15: Ron 230 ohm at tt (217 to 261 over corners) at Vgs = vdd-0.25,
* small against the 4 kohm filter R; gate about 4 fF (+ overlap) on the 50 ohm LO.
XMP IFP LOP RFM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN IFN LON RFM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bias divider 300k/50k: RFM = vdd/7 (0.26 V at 1.8 V), about 5 uA;
* 43 kohm on RFM, far above the LNA tank; cut by the PMOS in power-down,
* where RFM goes to VSS through the 50k.
XSB BT ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR1 BT RFM VSS sky130_fd_pr__res_high_po_0p35 l=300.5
XR2 RFM VSS VSS sky130_fd_pr__res_high_po_0p35 l=49.3
* fast-settle copy of the divider (review E3): RFM's own 43 kohm holds the IF
* chain's coupling caps (about 9 pF on RFM) with a slow mode; the copy, at a
* fifth of the impedance (8.7 kohm: R1F 2 x 30.05 um, the main R1's own
* segment, R2F 9.31 um), is joined to RFM by MFM while READY is low, so RFM
* sits at its final when READY opens MFM. The copy stays biased while enabled
* (SFE, gate ENB; 23 uA, 41 uW at 1.8 V), so its tap FM does not move when MFM
* opens: cutting its top at READY as well would race MFM's opening and pull
* RFM by about 10 mV (bench settle, ss_cold, docs/failures/if-settle-switch-body.md).
* SFE 8/0.35: about 0.5 kohm at tt, counted in the copy's ratio (R2F's length
* sets the ratio to the drawn main divider's, bench settle); L = 0.35 by the
* leakage rule (off in power-down with 1.8 V across). No current flows in MFM
* once settled, so its Ron is not in the ratio.
XSFE FT ENB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR1FA FT FA VSS sky130_fd_pr__res_high_po_0p35 l=30.05
XR1FB FA FM VSS sky130_fd_pr__res_high_po_0p35 l=30.05
XR2F FM VSS VSS sky130_fd_pr__res_high_po_0p35 l=9.31
XMFM FM RDB RFM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* RDB = not READY, for MFM's gate
XRIN RDB READY VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRIP RDB READY VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends mixer
