# iref: a ratiometric RC READY timer cannot fit 2.0 to 2.8 us

Seen: the planned timer (MIM charged through res_high_po from VDD, trip at a
fixed fraction k of VDD, t = Rt·Ct·ln(1/(1-k))) was checked at its ideal limit:
a 1120/0.35 um res_high_po into a 46 x 46 um MIM from VDD, trip read by an
ideal meas at k = 0.5 (scratch build/dev/iref/rcr.cir, 2026-12-22, schematic):
3.31 us tt, 3.96 us ss_cold, 4.22 us ss_hot, 2.67 us ff_hot. Max/min = 1.58,
while the window 2.8/2.0 is 1.40: no k or Rt·Ct puts all four corners inside.

Cause: the kit corners move res_high_po and MIM together (res/cap high at ss,
low at ff_hot; MIM about +-12 %, the poly sheet -15 %/+14 %), and the poly's
tc1 (+0.51e-3/K) adds +3 % at 85 C. ss_hot and ff_hot share their temperature,
so no UT term can separate them; the NMOS threshold differs by only ~30 mV
there.

Fix: the cap is precharged to VDD and discharged through Rt; READY trips at an
absolute level Vtrip = (Vgs + PTAT drop)·Rt/RB near 1.1 V:
t = Rt·Ct·ln(VDD/Vtrip). The locked corners' supplies (1.62 V at ss, 1.98 V at
ff_hot) and the ss threshold shift compensate Rt·Ct: 2.22 to 2.50 us over the
four corners (signoff startup). The cost is supply sensitivity (about 2 x
dVDD/VDD): the supply crossings miss the window (docs/iref.md lists them).

Superseded (D3 revision): the absolute trip was replaced by a ratiometric RC
on an NMOS gate cap (no oxide corner in the kit, flat above 0.9 V), so only
res_high_po's spread is left: 2.09 to 2.90 us over the four locked corners at
1.62 and 1.98 V and the four crossings (startup bench, docs/iref.md).
