conv: conversion gain, RF pin at 2.43 GHz to the differential IF at 20 MHz
* The whole RF-to-IF chain inside wurx, enabled from the start, code 8. A
* -70 dBm tone (linear: far under the second IF stage's limiting) through
* 50 ohm (parameter pin_dbm: the datasheet's gain against level sets it);
* LO 2.45 GHz square, 0..vdd, through 50 ohm with 50 ps edges (benches/lo.inc).
* gain_db: amplitude of v(ifop)-v(ifon) at 20 MHz against the pin voltage at
* 2.43 GHz, each by a single-bin Fourier integral over the same 200 ns window,
* 0.2 to 0.4 us (4 IF cycles, 486 RF cycles: whole cycles of both).
.include ../cells/wurx.spice
* LO (benches/lo.inc): both sides at vdd/2 at t = 0, so both switches are
* half on at the operating point and the held IF nodes start at the switch
* node's level: the IF stages' slow input coupling has no step to recover
* from (docs/failures/conv-unsettled-window.md)
.include lo.inc
xlo   lop lon vssd lo
.include conv_body.inc
.end
