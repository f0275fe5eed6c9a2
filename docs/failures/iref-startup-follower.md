# iref: a source-follower start-up into VN did not start the core

Seen: second try at a gentler kick: MSU as an NMOS follower from VDD (gate S)
into VN. EN step at tt (scratch build/dev/iref/t1.cir, 2026-12-22,
schematic): IBP_IF1 stayed near 0.1 nA for 10 us; VP crept from 1.70 V to
1.34 V and S decayed.

Cause: MSS (gate VN) senses the core's current through VN, but the follower
lifted VN itself, so MSS discharged S at once and the kick ended before the
10 pF VP node had moved: the core was left in its slow near-zero state.

Fix: back to MSU pulling VP (which only the core's own M3 current can answer
through VN), with the blanking of iref-startup-ready-glitch.md for the
overshoot.
