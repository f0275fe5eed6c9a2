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

Fix: a switch whose overdrive does not rest on VCM: a native NMOS
(nfet_03v3_nvt 2/0.5 um, Vt about 0 V), gate not-READY at VDD, so its
overdrive is VDD - VCM - Vt, at least 0.66 V (ss_cold at 1.62 V): 1.22 kohm
at ss_cold, 1.27 kohm at tt, 2.13 kohm at ss_hot, 1.32 kohm at ff_hot (bench
ifsw, the switch alone); off in use its gate sits 0.94 V under its ends
(about 1.5 pA with 0.3 V across). Half-size dummies on the gate side, driven
by READY through two inverters, take back part of its channel charge at the
release (first gates' kick -3.4 mV at ss_cold, -2.9 mV at ff_hot, against
-4.4 and -6.0 mV without them). After: 0.076 to 0.476 % at ss_cold (mean
0.20) and 0.047 to 0.739 % at ss_hot (mean 0.30) over 30 samples; nominal
0.03 to 0.14 % at the four corners (docs/ifamp.md). Rows if_switch_on and
if_switch_off (bench ifsw, every corner) and if_settle_mismatch (bench
settle, 30 samples at ss_cold and ss_hot); the planted fault if_switch_pmos
puts the PMOS back and fails if_switch_on.

Also seen: cutting the fast VCM stacks at READY, even with no race (the
fast stack on its own node, disconnected from VCM by a native switch), left
the gates at the two stacks' joint level, which the slow stack alone misses
by their offset and mismatch: 0.38 to 0.60 % nominal and up to 2.16 % over
30 samples (ss_hot). The stacks stay on while enabled.
