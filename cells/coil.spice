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
* (a lumped pi). The track (issue 17, docs/failures/spiral-q-track-resistance.md):
* 6 um of met5 with met4 strapped under it, about 500 um of track a nH.
* R: met5 29 and met4 47 mohm/sq in parallel (Magic's sky130A tech) are
* 18 mohm/sq, 1.5 ohm a nH at DC, Q 10.3 at 2.45 GHz (met5 alone: 2.4 ohm a
* nH, Q at most 6.4, not the Q the model carries). C: the stack's bottom is
* met4, 8.42 aF/um2 over the substrate and 36.68 aF/um fringe a side,
* the fringe halved by the neighbouring turns: 87 aF/um, cs about 44 fF/nH
* (met5 alone: 77 aF/um, 38 fF/nH).
* sub: the substrate under the coil (the LNA's RF ground, VSSRF).
.subckt spiral a b sub l=1n
xl  a b coil l={l}
cs1 a sub {22e-15*l/1e-9}
cs2 b sub {22e-15*l/1e-9}
.ends spiral
