# The LO referenced to the board ground tripled the receiver's time steps

**Seen.** With the package model in the top (review E2), bench rx at tt ran
for more than 30 minutes of CPU where it had taken about 10 (signoff sim
signoff/wurx.toml rx --corner tt, 2026-12-23, stopped); bench rx_offset at
ss_hot did not finish in its 40 minutes. A copy of the rx deck cut to 0.6 us
took 180 892 time points with the package against 60 012 with the bonds
shorted (584 s against 193 s, tt, on a loaded machine).

**Cause.** The benches drove LOP and LON (0 to vdd squares with 50 ps edges,
through 50 ohm) from sources on the board's ground, while the die's ground
sits behind the VSS bond (1 nH): every LO edge's gate current returned
through the bond and rang the die's supply, and the simulator resolved that
ringing at every edge. On the product the LO, EN and TRIM drivers and
FLAG's load are on the same die as the macro (the MCU's on-chip nets), so
their return is the die's VSS, not the bond: the benches' stimulus was
wrong, not the circuit.

**Fix.** `wurx` brings the die side of its VSS bond out as VSSD, the
reference of the on-chip nets; benches rx, rx_offset, conv and the model
bench's chain tie their LO, enable, trim sources and FLAG's load to it, and
bench mixer ties its LO to the die's vss_d. The same 0.6 us copy with the LO
on the die's VSS took 60 746 time points (209 s). pdown, settle and supply
drive no LO edge and keep their static sources on the board.
