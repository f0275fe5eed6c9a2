* iffilt: one RC per side after the passive mixer. Each side's C is charged
* only while its switch is on and holds otherwise, so it settles to the
* average of its half cycle (4/pi differential, R4). Load: the ifamp input
* (its 40 kohm bias resistor and pair gate through a 4 pF coupling cap) and
* nothing else.
.subckt iffilt INP INN OUTP OUTN VSS
* R 1 kohm (l = 0.76 at 0.35 um). Each held side is driven half the time, so
* its source impedance is about 2 (R + Ron) = 2.5 kohm, against the ifamp's
* 40 kohm input resistor seen through its coupling cap: 0.5 dB of divider
* (4 kohm cost 1.7 dB, docs/failures/mixer-ifamp-input-load.md). Through Cc
* the mixer still loads the LNA tank with about 1.2 kohm, light against the
* tank's 330 ohm (the tank's swing moves by 0.1 dB, bench mixer).
XRP INP OUTP VSS sky130_fd_pr__res_high_po_0p35 l=0.76
XRN INN OUTN VSS sky130_fd_pr__res_high_po_0p35 l=0.76
* C 100 fF + ifamp input (about 0.2 pF): charged half the time, so the held
* time constant is 2*(R+Ron)*C = 0.74 ns, pole near 215 MHz; R*C = 0.3 ns
* still exceeds half an LO period (0.2 ns), so each side holds its
* half-cycle average (docs/mixer.md).
XCP OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCN OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Cw_outp OUTP VSS 5f $ estimated wire load
Cw_outn OUTN VSS 5f $ estimated wire load
.ends iffilt
