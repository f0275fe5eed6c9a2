conv: conversion gain, RF pin at 2.43 GHz to the differential IF at 20 MHz
* The whole RF-to-IF chain inside wurx, enabled from the start, code 8. A
* -70 dBm tone (linear: far under the second IF stage's limiting) through
* 50 ohm (parameter pin_dbm: the datasheet's gain against level sets it);
* LO 2.45 GHz square, 0..vdd, through 50 ohm with 50 ps edges (benches/lo.inc).
* gain_db: amplitude of v(ifop)-v(ifon) at 20 MHz against the pin voltage at
* 2.43 GHz, each by a single-bin Fourier integral over the same 200 ns window,
* 0.2 to 0.4 us (4 IF cycles, 486 RF cycles: whole cycles of both).
.include ../cells/wurx.spice
* LO (benches/lo.inc): both sides high at t = 0, so both switches are on
* at the operating point and the held IF nodes start at the switch
* node's level: the IF stages' slow input coupling has no step to recover
* from (docs/failures/conv-unsettled-window.md)
.include lo.inc
xlo   lop lon vssd lo
.param pin_dbm = -70
.param vrf = {2*sqrt(2*50*10**(pin_dbm/10)*1e-3)}

vdd   vdd 0 {vdd}
vmi   vdd itest 0
ven   en vssd {vdd}
vt3   trim3 vssd {vdd}
vt2   trim2 vssd 0
vt1   trim1 vssd 0
vt0   trim0 vssd 0
vrf   rf_s 0 sin(0 {vrf} 2.43e9)
rrf   rf_s rfin 50
xdut  vdd 0 itest rfin lop lon en trim3 trim2 trim1 trim0 flag vssd wurx
cfl   flag vssd 50f

.save v(rfin) v(xdut.ifop) v(xdut.ifon)
* 10 ps steps at most (docs/convergence.md, review F7); KLU
.option klu
.param tmax = 10p                              $ largest step (make convergence halves it)
.tran 10p 0.4u 0 {tmax}

.option acct
.control
run
* the run's cost: timepoints, rejected points, Newton iterations, load time
* (docs/convergence.md, the CI cost table)
rusage all
let vif = v(xdut.ifop) - v(xdut.ifon)
let w_if = 2*3.14159265358979*20e6
let w_rf = 2*3.14159265358979*2.43e9
let ifc = vif*cos(w_if*time)
let ifs = vif*sin(w_if*time)
let rfc = v(rfin)*cos(w_rf*time)
let rfs = v(rfin)*sin(w_rf*time)
meas tran a_ifc integ ifc from=0.2u to=0.4u
meas tran a_ifs integ ifs from=0.2u to=0.4u
meas tran a_rfc integ rfc from=0.2u to=0.4u
meas tran a_rfs integ rfs from=0.2u to=0.4u
let gain_db = 20*log10(sqrt(a_ifc^2 + a_ifs^2)/sqrt(a_rfc^2 + a_rfs^2))
print gain_db
.endc
.end
