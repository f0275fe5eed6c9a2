# pearl-wake wurx: 2.45 GHz wake-up receiver macro on SKY130

`wurx` is a transistor-level hard macro for a wireless MCU: an on-off-keyed
2.45 GHz burst at the antenna pin becomes a logic wake flag, settled within
3 us of enable so that the MCU can duty-cycle it. Supply 1.62 to 1.98 V,
-40 to 85 C. This is a first cut: every block is a schematic, nothing is
drawn yet.

```
 RFIN ─Lg─┬─[lna: CB─M1(+Cd) ─La─ M2]─Lout─ITEST (LNA supply, = VDD in use)
          Ls           │ out                          LOP/LON (0..vdd square)
          ┴            └─Cc─[mixer: 2 NMOS switches]─IF±─[iffilt RC, held]─[ifamp]─[ifamp, limits]─IFO±
 EN ─[iref: beta multiplier (weak inv.), start-up, EN/ENB, ready timer]─ Iu ─[lna: M3 mirror, 4-bit trim legs]
 TRIM[3:0] ─────────────────────────────────────────────────────────────────┘
 IFO± ─[envdet: SF squaring detector + replica threshold, FLAG-switched hysteresis]─ DET, THR ─[cmp]─ FLAG
```

The LNA is a cascode with inductive source degeneration, with a capacitor Cd
across the input device's Cgs and an interstage coil La, sized from "A 1.2V
2.4GHz Integrated Direct Downconversion Receiver Front-End", Section 2,
equations 1 to 13 (docs/lna.md). Coils are lumped models with Q = 10
(cells/coil.spice), outside the core.

## Results at the typical corner (schematic)

Each figure is from `signoff sim signoff/wurx.toml BENCH --corner tt`, run on
2026-12-22, on the schematic (no block is extracted yet). The other corners
and the whole sign-off are in CI's `signoff run` (build/signoff/wurx/,
spec/table.md); what is not met stands in signoff/pending.

RESULTS_TABLE

![rx at tt](docs/img/rx_tt.png)

## Commands

    make          # the whole receiver at typical (bench rx) and its plot, docs/img/rx_tt.png
    make test     # what CI runs: pytest, then signoff run on each configuration in signoff/

`signoff` is a tool the project needs (on PATH; `signoff help`). Its last
line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed is on signoff/pending. `.ci/run` installs what
the project uses and runs `make test`.

## Layout of the repository

cells/ one block a file and the top (wurx.spice); benches/ one ngspice deck
a bench; wurx/ the tester's trim procedure (trim.py), its bench (trimbench.py)
and the plot; signoff/ the configuration, the locked limits' copy and the
pending list; tests/ pytest, with cases/ (own inputs) and faults/ (planted
patches); docs/ one design note a block, failures/, review.md.
