* mixer: single-balanced passive NMOS mixer. Cc couples the LNA output (RF)
* to the switch node RFM, biased near 0.25 V by a divider that is cut in
* power-down; LOP and LON (0..vdd square) switch RFM to IFP and IFN, whose
* iffilt RC holds each half-cycle average (4/pi differential, R4).
* ENI is not used inside (kept for the fixed port list).
.subckt mixer RF LOP LON IFP IFN VDD VSS ENI ENB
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
.ends mixer
