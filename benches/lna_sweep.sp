lna_sweep: input match and noise figure of the LNA against frequency
* The circuit of bench lna, unchanged (benches/lna_core.inc): the package,
* the die's decoupling, lna_rf (the lna with its four on-chip spirals, Q = 10)
* + iref (EN high) + mixer and iffilt as its load, and the three ifamps behind
* them (review D6). 50 ohm source on the board's RFIN; LO static (LOP = vdd,
* LON = 0, through 50 ohm), so .noise is an estimate of the clocked front end
* with the P switch held on. Code 8 on TRIM3..0.
* AC and .noise from 2.0 to 2.9 GHz, 91 points (10 MHz steps); the noise
* figure is referred to a 290 K source as in bench lna (review D5):
* F_T = inoise^2/(4kT*50) with the source at the simulated T,
* F = 1 + (F_T - 1)*T/290. Sparse solver for .noise (KLU breaks it).
* Writes, into the run's folder (its working directory):
*   lna_sweep_s11.dat  frequency (Hz), S11 (dB)
*   lna_sweep_nf.dat   frequency (Hz), NF (dB)
* (wrdata, one header line of vector names), read by wurx/plot_lna.py for
* docs/img/lna_sweep.png (make notes).
* Prints: s11_2g45_db and nf_2g45_db at 2.45 GHz; s11_band_db and
*         nf_band_db, the worst of each from 2.4 to 2.5 GHz (11 points);
*         s11_min_db and f_s11_min_ghz, the deepest match and where.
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
set wr_vecnames
set wr_singlescale
* index 45 is 2.45 GHz; 40 to 50 is 2.4 to 2.5 GHz
ac lin 91 2.0e9 2.9e9
let s11_db = db(2*v(rfin) - 1)
let s11_2g45_db = s11_db[45]
let s11_band_db = vecmax(s11_db[40,50])
let s11_min_db = vecmin(s11_db)
let f_s11_min_ghz = vecmax((s11_db le s11_min_db)*real(frequency))/1e9
print s11_2g45_db s11_band_db s11_min_db f_s11_min_ghz
wrdata lna_sweep_s11.dat s11_db
noise v(lnaout) vs lin 91 2.0e9 2.9e9
* the spectra are in noise1 (the run's only .noise); noise2 holds totals
setplot noise1
let f_t = inoise_spectrum^2/(4*1.380649e-23*$tkv*50)
let nf_db = 10*log10(1 + (f_t - 1)*$tkv/290)
let nf_2g45_db = nf_db[45]
let nf_band_db = vecmax(nf_db[40,50])
print nf_2g45_db nf_band_db
wrdata lna_sweep_nf.dat nf_db
.endc
.end
