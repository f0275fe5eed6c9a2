# The trim procedure refused the slowest parts after the reach was widened

Seen: `signoff sim signoff/wurx.toml trim --corner tt,ss_cold,ff_hot`
(schematic, 2026-12-22), the third attempt of the wider trim legs (review D4):
3 of 90 runs failed, all at ss_cold, with "code 0: reading 0.0007293 A outside
0.5 to 2 times the target 0.0015 A".

Cause: the procedure's plausibility guard (review R6) refused any reading
outside 0.5 to 2 times the target. With the fixed leg at 22 units, code 0 is
22/38 = 0.58 of the mid code, so a part 20% low at the mid code reads 0.46 of
the target at code 0: a true reading, refused as garbage.

Fix: the guard follows the reach: readings from 0.3 to 3 times the target are
taken (wurx/trim.py, READ_LO and READ_HI; a part 30% low still reads 0.41 at
code 0). Its test takes 0.29 and 3.01 times the target as the refused cases.
The stale, echo, finiteness and span guards are unchanged.
