* coil: lumped on-board/bond coil, L with series R for Q = 10 at 2.45 GHz.
* Not drawn and not a signoff cell (Magic extracts no inductance).
* R = 2*pi*2.45G*L/Q; the same R is seen at DC (drop in Ls moves M1, R2).
.subckt coil a b l=1n
L1 a m {l}
R1 m b {2*3.14159265*2.45e9*l/10}
.ends coil
