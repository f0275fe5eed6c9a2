# iref: the READY comparator reads "tripped" at a low supply

Seen: attempt 2 of D2 before its comparator condition, the cell alone on a
200 us supply ramp with EN tied high (scratch deck under build/dev/, tt,
schematic, 2026-12-22, not committed): READY rose 0.15 us after the
supply-good flag, at VDD = 1.25 V, with the timer not run; CO was 0.03 to
0.2 V from VDD = 1.0 to 1.25 V with VC at VDD and KT at 0.65·VDD.

Cause: with VC at VDD, MK1 is in triode and pulls CD and the tail node CT to
about VDD - Vsg of the PMOS diode (about 1 V at its current), so MK2's Vgs is
about 1 V - 0.35·VDD; below 1.3 to 1.5 V (by corner) that turns MK2 on
against the mirror and CO goes low as if VC were under KT. MPCR (CO high while
RUN is low) does not cover it: the core runs from about 1 V.

Fix: the timer is released only while its comparator reads the precharged VC
above KT (X is held while CO is low with ARM low), so a low supply delays the
release instead of skipping the timer. Shown by: bench supply, slow ramp
(slow_ready_us 1.65 to 2.43 us after the supply-good trip at every locked and
crossing corner; docs/iref.md).
