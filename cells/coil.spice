* coil: a lumped coil, L with series R for Q = 10 at 2.45 GHz (the series part
* of `spiral` below, which the top uses for the LNA's on-chip coils).
* Not drawn and not a signoff cell (Magic extracts no inductance).
* R = 2*pi*2.45G*L/Q; the same R is seen at DC (drop in Ls moves M1, R2).
.subckt coil a b l=1n
L1 a m {l}
R1 m b {2*3.14159265*2.45e9*l/10}
.ends coil

* spiral: an on-chip spiral coil (review E2): the same L and Q = 10 series R
* as `coil`, with its shunt capacitance to the substrate, half at each end
* (a lumped pi). cs estimated from the kit's met5 figures (Magic's sky130A
* tech: 6.32 aF/um2 over the substrate, 38.85 aF/um fringe a side): a 6 um
* track, the fringe halved by the neighbouring turns, is 77 aF/um, and a
* spiral of about 500 um of track a nH gives cs about 38 fF/nH.
* sub: the substrate under the coil (the LNA's RF ground, VSSRF).
.subckt spiral a b sub l=1n
xl  a b coil l={l}
cs1 a sub {19e-15*l/1e-9}
cs2 b sub {19e-15*l/1e-9}
.ends spiral
