# IF fast settling: the RB bypass was nearly off at ss_cold (review F2)

Seen: bench settle (benches/settle.sp: the whole receiver, static LO, EN at
0.1 us, run to 20 us), ss_cold, 30 mismatch samples, lna and mixer
extracted, the rest schematic, `signoff sim signoff/wurx.toml settle
--corner ss_cold --samples 30`, 2026-12-23: if_settle_pct 0.68 to 2.32 %
(mean 1.43), three samples over the row's 2 %, each on the filter outputs
with the first stage's gates close behind. The nominal part gave 1.32 %, the
most of any corner (0.10 to 0.21 % at the others); ss_hot gave 0.17 to
0.74 % over 30 samples.

Cause: the RB bypass was a PMOS (10/0.35 um, gate READY at 0 V, body on VCM).
Its only drive was VCM itself: Vsg = VCM, about 0.94 V, hardly over |Vtp| at
the slow process and -40 C. In a DC deck of the switch alone at the cell's
VCM (bench ifsw, ref_pmos_kohm) it is 242 kohm at ss_cold and 13.4 kohm at
tt, not the 6 kohm its comment gave (a figure for Vsg 0.95 V that was never
run at ss_cold). With the first stage's 4.3 pF that is about 1 us, so at
READY the first gates still sat 14 mV above their final (a scratch copy of
bench settle with more probes, ss_cold), and then relaxed through RB (tau
1.3 us), pulling the mixer side through Cc. Mismatch moved the residue past
2 %.

Attempt 1, dropped: a switch whose overdrive does not rest on VCM, a
native NMOS (nfet_03v3_nvt 2/0.5 um, Vt about 0 V), gate not-READY at VDD:
1.2 to 2.1 kohm at the four corners, settling 0.076 to 0.476 % (ss_cold) and
0.047 to 0.739 % (ss_hot) over 30 samples, release kick at the first gates
-3.4 / -2.9 mV (ss_cold / ff_hot). It met every target but is outside the
statement of work, which builds the circuits from nfet_01v8, pfet_01v8,
cap_mim_m3_1 and res_high_po only, and it would bring thick-oxide layers
into a macro drawn with 1.8 V devices.

Attempt 2, dropped: an nfet_01v8 with its body on VCM in parallel with the
PMOS (a transmission gate, both bodies on VCM). The PMOS adds nothing at
ss_cold, loads READY with six gates (READY's edge 19.6 against 11.7 ns) and,
turning off first on that edge, lifted the first gates by 1.3 mV before
READY, left to settle through RB.

Fix: the bypass is an nfet_01v8 alone, gate not-READY at VDD, with its body
on VCM: its own p-well on VCM in a deep n-well at VDD (the drawn ifamp needs
the deep n-well). With the body on VSS, VCM's 0.94 V of back bias leaves it
nearly off at the slow process (326 kohm at ss_cold, 24/0.15, bench ifsw
sw_nvss_kohm); on VCM it keeps its zero-bias Vt (0.79 V at ss_cold) and,
with Vgs = VDD - VCM = 0.68 V, conducts in moderate inversion by its width:
24/0.15 um in two fingers at the first and middle stages (wsw), 4.4 kohm in
the cell at ss_cold, 2.5 at ss_hot, 0.18 at tt, 0.09 at ff_hot, and 2.2 to
10.2 kohm over 30 mismatch samples at ss_cold (VCM's own mismatch moves it
most), against the 20 kohm the settling needs (86 ns with the gate's
4.3 pF). L = 0.15 for the least gate area per ohm, since the channel charge
kicks the gates at the release. A dummy of 7/12 its width on the gate side
(driven by READY through two inverters), RDB's fall slowed to 5 ns, and a
minimal switch at the last stage (RB 8 kohm, fast anyway; its kick reached
DET and THR) keep the release kick to a common-mode peak of 15 / 26 mV at
the first gates (ss_cold / ff_hot), gone within 22 ns (+0.55 / +0.01 mV),
DET and THR at most 0.32 mV, FLAG at most 1 mV, no differential step.
After: settling 0.097 to 0.538 % at ss_cold (mean 0.23) and 0.050 to
0.745 % at ss_hot (mean 0.33) over 30 samples; nominal 0.048 to 0.109 % at
the four corners (docs/ifamp.md). Rows if_switch_on (every corner) and
if_switch_on_mismatch (30 samples at ss_cold), both at most 20 kohm, and
if_switch_off (bench ifsw), if_settle_mismatch (bench settle, 30 samples at
ss_cold and ss_hot); planted faults if_switch_pmos (the PMOS back) and
if_switch_body_vss (the NMOS's body on VSS) each fail if_switch_on.

Also seen: cutting the fast VCM stacks at READY, even with no race (the
fast stack on its own node, disconnected from VCM by the native switch of
attempt 1), left
the gates at the two stacks' joint level, which the slow stack alone misses
by their offset and mismatch: 0.38 to 0.60 % nominal and up to 2.16 % over
30 samples (ss_hot). The stacks stay on while enabled.
