* burst_body: the short receiver benches' circuit part (benches/strong.sp,
* benches/burst.sp): the receiver enabled from its operating point, its LO,
* and a 2.43 GHz tone keyed by the deck's own vkey (node key, 0..1).
* The including deck defines xdut with wurx's ports (vdd 0 itest rfin lop
* lon en trim3 trim2 trim1 trim0 flag vssd) and the nets xdut.det, xdut.thr,
* xdut.ready, and the parameters pin_dbm, tend (the run's end) and tmax
* (the largest step; make convergence halves it).
* Why from the operating point: every bench that starts from power-down
* pays the 4 us of start-up at the LO's 10 ps steps (bench rx: 620k
* timepoints); the enabled operating point has READY high, each AC
* coupling's gates at their bias and DET and THR at rest, and the LO starts
* with both switches half on, so the held IF nodes start balanced. What the
* start-up does is bench rx's (rows quiet, settle_*); these benches see the
* bursts. Their figures against rx-length runs of the same rows, at every
* corner: docs/convergence.md.
.param vrf = {2*sqrt(2*50*10**(pin_dbm/10)*1e-3)}  $ EMF for pin_dbm into a matched 50 ohm pin

vdd   vdd 0 {vdd}
vmi   vdd itest 0                              $ ammeter: ITEST tied to VDD
ven   en vssd {vdd}                            $ enabled from the operating point on
vt3   trim3 vssd {vdd}                         $ code 8 = 1000
vt2   trim2 vssd 0
vt1   trim1 vssd 0
vt0   trim0 vssd 0
* LO: square through 50 ohm, 50 ps edges (benches/lo.inc)
.include lo.inc
xlo   lop lon vssd lo
* RF: a 2.43 GHz tone keyed by v(key) through 50 ohm
brf   rf_s 0 v = {vrf} * v(key) * sin(2*3.14159265358979*2.43e9*time)
rrf   rf_s rfin 50
cfl   flag vssd 50f                            $ FLAG drives 50 fF

.save v(key) v(flag) v(xdut.det) v(xdut.thr) v(xdut.ready) v(vdd)
* KLU (as bench rx); the largest step tmax is the including deck's, 10 ps
* in both (docs/convergence.md)
.option klu
.tran 1n {tend} 0 {tmax}
