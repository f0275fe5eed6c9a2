# iref: the READY comparator reads "tripped" at a low supply

Seen: attempt 2 of D2 before its comparator condition, the cell alone on a
slow supply ramp with EN tied high, tt, schematic: READY rose right after the
supply-good flag, at a supply well under 1.62 V, with the timer not run; CO
sat near VSS at low supplies with VC at VDD and KT at 0.65·VDD. Seen while
the cell was designed (2026-12-22), in a scratch deck that was not kept; its
figures are not given here.

Cause: with VC at VDD, MK1 is in triode and pulls CD and the tail node CT to
about VDD - Vsg of the PMOS diode, so MK2's Vgs is about that level minus
0.35·VDD; at a low enough supply (the level depends on the corner) that turns
MK2 on against the mirror and CO goes low as if VC were under KT. MPCR (CO
high while RUN is low) does not cover it: the core runs at a lower supply.

Fix: the timer is released only while its comparator reads the precharged VC
above KT (X is held while CO is low with ARM low), so a low supply delays the
release instead of skipping the timer. Shown by: bench supply, slow ramp
(slow_ready_us per corner in docs/iref.md); at tt slow_ready_us = 1.917 us
after the supply-good trip at 1.377 V, schematic, `signoff sim
signoff/wurx.toml supply --corner tt -j 1`.
