* iffilt: one RC per side after the passive mixer. Each side's C is charged
* only while its switch is on and holds otherwise, so it settles to the
* average of its half cycle (4/pi differential, R4). Load: the ifamp input
* (AC coupled, about 100 to 200 fF per side) and nothing else.
.subckt iffilt INP INN OUTP OUTN VSS
* R 4 kohm (l = 3.05 at 0.35 um): the mixer loads the LNA tank with about
* 4 kohm in series with the hold C, light against the tank's own 330 ohm.
XRP INP OUTP VSS sky130_fd_pr__res_high_po_0p35 l=3.05
XRN INN OUTN VSS sky130_fd_pr__res_high_po_0p35 l=3.05
* C 100 fF + ifamp input (about 0.2 pF): charged half the time, so the held
* time constant is 2*(R+Ron)*C = 2.5 ns, pole near 63 MHz: about 0.4 dB at the
* 20 MHz IF; the 2.45 and 4.9 GHz products are held off (docs/mixer.md).
XCP OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCN OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Cw_outp OUTP VSS 5f $ estimated wire load
Cw_outn OUTN VSS 5f $ estimated wire load
.ends iffilt
