lna: input match, noise figure and drain current of the LNA with its coils
* The package (cells/package.spice: bonds, pads, ESD) between the board and
* the die, the die's decoupling, lna_rf (the lna with its four on-chip spirals,
* Q = 10, cells/wurx.spice) + iref (EN high) + mixer and iffilt as its load,
* and the IF stages behind them (biased by iref: review D6), all on the die's
* supply (benches/lna_core.inc). 50 ohm source on the board's RFIN (R1,
* review E2); LO static (LOP = vdd, LON = 0, through 50 ohm) for the
* small-signal analyses, so .noise is an estimate of the clocked front end
* with the P switch held on. Code 8 on TRIM3..0. ITEST at vdd on the board
* through a 0 V ammeter: its current is M1's own (R2).
* Prints: s11_db, worst |S11| from 2.4 to 2.5 GHz (AC, 101 points); with it,
*         at 2.45 GHz, rin_2g45 and xin_2g45 (Zin at the board's RFIN, ohm) and
*         gain_out_db (pin to the tank node OUT, LO static), for docs/lna.md;
*         nf_db at 2.45 GHz from .noise (sparse solver, no KLU), referred to
*         a 290 K source (review D5): F_T = inoise^2/(4kT*50) with the source
*         at the simulated T, F = 1 + (F_T - 1)*T/290;
*         id_ma, the ITEST current from a 1 us transient (mean of 0.8-1 us).
.include ../cells/wurx.spice
* the neighbours, for a configuration that lists only the lna (signoff/lna.toml);
* where they are listed cells (signoff/wurx.toml) signoff supplies its own copies
.include ../cells/iref.spice
.include ../cells/mixer.spice
.include ../cells/iffilt.spice
.include ../cells/ifamp.spice

.include lna_core.inc
.control
op
let tkelvin = v(tk) + 273.15
set tkv = "$&tkelvin"
ac lin 101 2.4e9 2.5e9
let s11 = 2*v(rfin) - 1
let s11_db = vecmax(db(s11))
let zin = 50*v(rfin)/(1 - v(rfin))
let rin_2g45 = real(zin[50])
let xin_2g45 = imag(zin[50])
let gain_out_db = db(v(lnaout)[50]/v(rfin)[50])
print s11_db rin_2g45 xin_2g45 gain_out_db
noise v(lnaout) vs lin 1 2.45e9 2.45e9
let f_t = inoise_spectrum^2/(4*1.380649e-23*$tkv*50)
let nf_db = 10*log10(1 + (f_t - 1)*$tkv/290)
print nf_db
tran 1n 1u 0.8u
let id_ma = mean(i(vam))*1000
print id_ma
.endc
.end
