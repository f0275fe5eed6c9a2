# startup bench: trapezoidal ringing in the measured current

Seen: in case (b) at tt, IBP_IF1 read 9.98, 10.05, 10.02 uA at 9, 20 and
30 us while VP held to 6 digits (scratch build/dev/iref/sb.cir, 2026-12-22):
a 0.3 to 0.5 % error in a figure limited to 2 %.

Cause: ngspice's trapezoidal rule rings in capacitor currents when the step
grows, and the ammeter sits in series with the load diode's capacitances.

Fix: the bench runs with method=gear (the same run reads 10.020 uA from 13 us
on). A max step of 20 ns alone did not remove it.
