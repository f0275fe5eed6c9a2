# envdet: power-down current through the followers

Seen: the back end (two ifamp, envdet, cmp) at tt, ENB high before
enable: close to a milliamp from envdet's supply. Seen while the first cut was designed (2026-12-22), in a scratch back-end deck that was not kept; its figures are not given here.

Cause: in power-down the ifamp carries no current, so its outputs (the
followers' gates) sit at VDD, while DET and THR were tied to VSS: each
follower was fully on into a closed switch.

Fix: DET and THR are tied to VDD in power-down (PMOS switches on ENL, an
inverter of ENB inside), so the followers see no Vgs. At enable DET and THR
fall together at the same I/C. The whole receiver's power-down current is
now 0.20 uA at ff_hot, 85 C (row powerdown, bench pdown, README's CI run).
