# iref: a source-follower start-up into VN did not start the core

Seen: second try at a gentler kick: MSU as an NMOS follower from VDD (gate S)
into VN. EN step at tt, schematic: IBP_IF1 stayed near zero, VP crept down
only slowly and S decayed. Seen while the first cut was designed
(2026-12-22), in a scratch deck that was not kept; its figures are not given
here.

Cause: MSS (gate VN) senses the core's current through VN, but the follower
lifted VN itself, so MSS discharged S at once and the kick ended before the
large VP node had moved: the core was left in its slow near-zero state.

Fix: back to MSU pulling VP (which only the core's own M3 current can answer
through VN), with the blanking of iref-startup-ready-glitch.md for the
overshoot (that blanking was later removed, iref-supply-dip-rearm.md). The
present cell keeps MSU on VP: startup tt, iref_err_pct =
0.0175 % at 1.8 V with iref_ua = 10.02 uA, schematic, `signoff sim
signoff/wurx.toml startup --corner tt -j 1`; the fault
tests/faults/startup_wrong_node.patch (MSU's drain on VN) fails that row
(docs/iref.md; the fault was not re-run here).
