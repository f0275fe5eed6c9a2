# Gate bars below their device: npc 0.07 um from the poly licons (licon.15)

**Seen.** Issue 26: the kit's KLayout deck sky130A.lydrc, FEOL group on,
finds 873 poly licons in lna and 3 in mixer that npc encloses by less than
its 0.10 um (rule licon.15). All of them are on gate bars drawn below their
device: in lna the PMOS array's units (819), M1's lower bar and the two
dummy gates of M3 and M4 (54); in mixer SFE, RIP and RIN of the fast-settle
copy (3). signoff's DRC (sky130A_mr.drc and Magic) has no such rule
and passes.

**Cause.** `Cell.mos` in layout/core.py draws a bar's npc at a fixed
0.02 to 0.39 um above the bar's lower edge. A bar above its device has its
licons at 0.12 um, 0.10 um inside the npc; a bar below has them at 0.09 um,
to leave the diffusion 0.25 um away, so only 0.07 um inside.

**Fix.** The npc is drawn from the licon row: 0.10 um above and below it
(layout/core.py, `mos`). `make lydrc` (the same deck with FEOL on) finds no
licon.15 in either cell (2026-12-26); signoff's DRC and LVS pass; Magic's
extraction of both cells is the same file as before, byte for byte (npc
carries no device or wire), so no figure of any bench moves.
