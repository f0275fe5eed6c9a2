lo_trap_check: the benches' trapezoid LO (benches/lo.inc) against the pulse pair of the same edges
* The two pulse sources are at the top level; the trapezoid is lo.inc's
* subcircuit. Each side into 1 kohm, sampled at 0.5 ps over
* 3 ns (seven LO periods). Prints lo_dev_v, the largest difference of
* either side (make convergence, its first step).
.param vdd = 1.8
.param tlo = {1/2.45e9}
vlop plop 0 pulse({vdd} 0 {tlo/2} 50p 50p {tlo/2-50p} {tlo})
vlon plon 0 pulse({vdd} 0 0 50p 50p {tlo/2-50p} {tlo})
r1 plop 0 1k
r2 plon 0 1k
.include lo.inc
xlo tlop tlon 0 lo
r3 tlop 0 1k
r4 tlon 0 1k
.tran 0.1p 3n 0 0.5p
.control
run
* lo's own 50 ohm into 1 kohm scales the trapezoid by 1000/1050
let dp = abs(v(plop)*1000/1050 - v(tlop))
let dn = abs(v(plon)*1000/1050 - v(tlon))
let lo_dev_v = max(vecmax(dp), vecmax(dn))
print lo_dev_v
.endc
.end
