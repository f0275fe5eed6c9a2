# IF fast settling: the first bypass switches were off where VCM sits

Seen: bench settle (benches/settle.sp: the whole receiver, static LO with both
mixer switches on, EN at 0.1 us, run to 20 us), ss_cold, schematic mixer (a
scratch configuration, signoff/wurx.toml without the mixer's layout key),
2026-12-23, while the fast-settle path of review E3 was built. Worst IF common
mode 3 us after enable against its value at 20 us (if_settle_pct), node, in
the order the path was built:

| try | what was in | if_settle_pct, node |
|---|---|---|
| 0 | no fast path (the signed-off cells) | not run on this bench; the review's copy run gave 23 % (mixer side and first gates) |
| 1 | each RB bypassed by an NMOS (gate not READY) and a PMOS (gate READY), bodies on the rails; the mixer's copy divider with its top cut at READY | 8.62 %, first stage's gates |
| 2 | the PMOS alone, 4/0.35 um, body on VCM | 4.06 %, first stage's gates |
| 3 | PMOS 10/0.35; a fast VCM stack (4 x current) while READY is low; the copy kept biased | 1.74 %, first stage's gates |
| 4 | the fast stack's RX and the copy's R2F trimmed to the slow paths' levels | 0.88 %, first stage's gates |
| 5 | extracted mixer, then a series foot switch (gate ENL) on the fast stack | 1.06 %, filter outputs; then 2.09 %, last stage's gates |
| 6 | the fast stack on while enabled, cut only in power-down | 1.33 %, filter outputs (met at the four corners) |

Causes, one a try:
1. VCM settles near 0.93 V. With their bodies on the rails (0.7 V of back bias
   for the PMOS at 1.62 V, 0.93 V for the NMOS) neither switch is on there at
   ss_cold: the first gates sat 30 mV above VCM with about 0.25 uA through the
   switch, some 120 to 330 kohm.
2. With the switch on, VCM itself was slow: the gates' coupling caps (four of
   4 pF, charged from VDD to about 0.7 V) drain into VCM, which sinks only its
   10 uA: VCM rose to 1.23 V at 1 us and was still 17 mV high at 2.8 us.
   Cutting the copy divider's top at READY also raced the switch that joins
   it to RFM: its tap fell before the switch opened and pulled RFM down by
   10 mV at the release.
3. The fast stack's 7.5 um RX with its contact head is 9.6 % more than a
   quarter of the 30 um RX, so the fast VCM sat above the slow one; the copy's
   ratio was 1.9 % off the main divider's.

4. The fast stack's foot was gated by not-READY alone, high in power-down,
   where VCM is tied to VDD: 192 uA in power-down at tt (bench pdown). A
   series foot switch on ENL mended that, and showed the release race: the
   stack's top (PMOS, gate READY, its source near VCM) opens at READY near
   0.25 V, its foot (gate not-READY) only once READY passes the inverter's
   trip, and in between the 40 uA sink pulled VCM down by 85 to 145 mV
   (ss_cold, 2.83 us), still 11 mV low at 3.1 us in the last stage.

Fix: ifamp: RB bypassed by a PMOS (gate READY, 10/0.35 um) with its body on
VCM; a second VCM stack at four times the current (MP2F, MRF, RXF 6.95 um,
MSF), on while enabled and cut in power-down (40 uA a stage). mixer: the copy divider stays biased while
enabled (23 uA), so its tap does not move when MFM opens; R2F 9.31 um sets
its ratio to the drawn main divider's (RFM 0.6 % apart or less at the four
corners, extracted). Figures after the fix: docs/ifamp.md (settling).

Also seen: the settle bench at a 50 ns step limit stepped over the release
at READY; the 3.1 us figure at tt moved by 0.8 points between 50 and 20 ns.
The bench now steps at 10 ns at most.

Later (review F2): the PMOS of try 3 was itself nearly off at ss_cold (Vsg =
VCM) and settling failed over mismatch there; it was replaced by an NMOS
(nfet_01v8, gate at VDD) with its body on VCM in its own p-well, which cause 1
above (the body on VSS) had ruled out for an NMOS
(docs/failures/if-settle-switch-off-cold.md).
