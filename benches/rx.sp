rx: the whole receiver from power-down through enable, then three keyed bursts
* wurx with ITEST tied to VDD through the bench's ammeter. EN rises at 0.1 us;
* no tone until 4.1 us; three bursts of 300 ns on and 300 ns off of -45 dBm at
* 2.43 GHz through 50 ohm; the LO is a 2.45 GHz square, 0..vdd, through 50 ohm
* with 50 ps edges (benches/lo.inc); the run ends at 6.2 us
* (review R7). Code 8. The tone's level at the pin is the parameter pin_dbm
* (-45 dBm; make reference runs it at -10 dBm against bench strong).
* Stimulus, probes and figures: benches/rx_body.inc (shared with rx_offset).
.include ../cells/wurx.spice

xdut  vdd 0 itest rfin lop lon en trim3 trim2 trim1 trim0 flag vssd wurx
.include lo.inc
xlo   lop lon vssd lo
.include rx_body.inc
.end
