decap: the die's supply impedance through the package (design note bench)
* The package (cells/package.spice) with the board's supply (ITEST tied to it)
* and ground as AC grounds
* and the die's own decoupling (die_decap, cells/wurx.spice), nothing else: an
* AC current of 1 A between the die's VDD and VSS pads, then between ITEST and
* VSSRF, and the voltage it makes (the impedance the die's blocks see).
* Prints: zvdd_max_ohm and fvdd_max_ghz, the largest |Z| (VDD to VSS) from
*         10 MHz to 10 GHz and where (the bond-decap resonance, damped);
*         zit_max_ohm and fit_max_ghz, the same from ITEST to VSSRF, and
*         zit_2g45_ohm, |Z| from ITEST to VSSRF at 2.40 GHz, the grid point
*         nearest the band (Lout's top).
* Run: signoff sim signoff/notes/wurx-notes.toml decap --corner tt (docs/package.md)
.include ../cells/wurx.spice

vdd   vdd 0 {vdd}                  $ the board's supply (an AC ground); ITEST tied to it, as in use
xpkg  0 vdd 0 vdd rfin_d vdd_d vss_d itest_d vssrf_d vssls_d package
xdec  vdd_d vss_d itest_d vssrf_d die_decap
i1    vss_d vdd_d dc 0 ac 1
i2    vssrf_d itest_d dc 0 ac 0

.control
ac dec 50 10e6 10e9
let zv = mag(v(vdd_d) - v(vss_d))
let zvdd_max_ohm = vecmax(zv)
let fvdd_max_ghz = vecmax((zv ge zvdd_max_ohm)*real(frequency))/1e9
print zvdd_max_ohm fvdd_max_ghz
alter i1 ac = 0
alter i2 ac = 1
ac dec 50 10e6 10e9
let zt = mag(v(itest_d) - v(vssrf_d))
let zit_max_ohm = vecmax(zt)
let fit_max_ghz = vecmax((zt ge zit_max_ohm)*real(frequency))/1e9
* 10e6 to 10e9 at 50 points a decade: index i is 10^(7 + i/50) Hz, 150 is
* 10 GHz; 2.45 GHz lies between 119 (2.399 GHz) and 120 (2.512 GHz)
let zit_2g45_ohm = zt[119]
print zit_max_ohm fit_max_ghz zit_2g45_ohm
.endc
.end
