# iref: the READY trip moved the bias by 1.2 %

Seen: with MLD a full Ic copy (40/2 um on VP), IBP_IF1 stepped by -1.2 % when
READY tripped (about 3 us after EN) and took about 3 us to recover, while VP
moved by only 0.7 mV (scratch build/dev/iref/t1b.cir, tt, 2026-12-22,
schematic). That lands on the 3 us settling reads of every block.

Cause: when F rises to VDD, MLD leaves saturation; its gate charge changes
(channel now to the drain) and is drawn from VP, whose 10 pF node recovers
through the core's slowest mode (hundreds of ns).

Fix: MLD at Ic/5 (8/2 um), MDET and R2 rescaled for Ib = 0.5 uA. The trip
now moves IBP_IF1 by under 0.2 %.
