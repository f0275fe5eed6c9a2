# iref: a ratiometric RC READY timer cannot fit 2.0 to 2.8 us

Seen: the planned timer (MIM charged through res_high_po from VDD, trip at a
fixed fraction k of VDD, t = Rt·Ct·ln(1/(1-k))) was checked at its ideal limit:
a 1120/0.35 um res_high_po into a 46 x 46 um MIM from VDD, trip read by an
ideal meas at k = 0.5, tt, ss_cold, ss_hot and ff_hot, schematic. The ratio
of the longest to the shortest delay over the four corners was wider than the
window's 2.8/2.0 = 1.40: no k or Rt·Ct puts all four corners inside. Seen
while the first cut was designed (2026-12-22), in a scratch deck that was not
kept; its figures are not given here.

Cause: the kit corners move res_high_po and MIM together (res/cap high at ss,
low at ff_hot; MIM about +-12 %, the poly sheet -15 %/+14 %), and the poly's
tc1 (+0.51e-3/K) adds +3 % at 85 C. ss_hot and ff_hot share their temperature,
so no UT term can separate them; the NMOS threshold differs little there.

Fix (first cut): the cap is precharged to VDD and discharged through Rt; READY
trips at an absolute level Vtrip = (Vgs + PTAT drop)·Rt/RB:
t = Rt·Ct·ln(VDD/Vtrip). The locked corners' supplies (1.62 V at ss, 1.98 V at
ff_hot) and the ss threshold shift compensate Rt·Ct, so the four locked
corners fell inside the window. The cost is supply sensitivity (about 2 x
dVDD/VDD): the supply crossings missed the window. Those delays were read on
the first-cut cell (commit 21c6a91) with a dev configuration and scratch
decks; they were not re-run and are not given here.

Superseded (D3 revision): the absolute trip was replaced by a ratiometric RC
on an NMOS gate cap (the kit scales the oxide, toxe_mult 1.0365 at ss and 0.9635 at ff, but the combined models signoff runs move this gate by +-0.1 %: docs/iref.md), so only res_high_po's
spread is left. Shown by: bench startup, ready_us over the four locked
corners at 1.62 and 1.98 V and the four crossings (table in docs/iref.md); at
tt 2.460 us (1.62 V) and 2.488 us (1.98 V), schematic, `signoff sim
signoff/wurx.toml startup --corner tt -j 1`.
