# envdet: 0.85 mA in power-down through the followers

Seen: back end dev deck (scratch, two ifamp, envdet, cmp), tt, ENB high
before enable: 848 uA from envdet's supply, schematic, 2026-12-22.

Cause: in power-down the ifamp carries no current, so its outputs (the
followers' gates) sit at VDD, while DET and THR were tied to VSS: each
follower was fully on into a closed switch.

Fix: DET and THR are tied to VDD in power-down (PMOS switches on ENL, an
inverter of ENB inside), so the followers see no Vgs. At enable DET and THR
fall together at the same I/C. Power-down current of the back end now
0.09 nA at tt, 1.2 nA at ff_hot.
