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

## Results (schematic)

| row | limit | worst over the four corners (where) | at tt |
|---|---|---|---|
| flag delay, worst edge (rx.edge_ns) | at most 200 ns | 81.4 ns (ss_cold) | 70.4 ns; 62.7 to 69.5 ns over 5 mismatch samples |
| false FLAG edges, power-down and start-up included (rx.false_edges) | 0 | 0 | 0; 0 in each of 5 mismatch samples |
| READY after enable (rx.ready_us, own row) | at most 3 us | 2.50 us (ss_cold) | 2.47 us |
| LNA current settling at 3 us (rx.settle_lna_pct) | at most 2 % | 0.23 % (ss_cold) | |
| IF common mode settling at 3 us (rx.settle_ifcm_pct) | at most 2 % | 0.011 % (tt) | 0.011 % |
| detector baseline settling at 3 us (rx.settle_det_pct) | at most 2 % | 0.024 % (tt) | 0.024 % |
| active power, LO excluded (rx.power_mw) | at most 6 mW, tt | | 3.95 mW |
| power-down current at 85 C (pdown.idd_ua) | at most 1 uA | 0.20 uA (ff_hot) | |
| LNA S11, 2.4 to 2.5 GHz (lna.s11_db) | at most -8 dB (stretch -10) | -14.1 dB (ff_hot) | -24.3 dB |
| LNA noise figure, .noise with the LO static, an estimate (lna.nf_db) | at most 6 dB | 3.29 dB (ss_cold) | |
| conversion gain, pin to IFO at 20 MHz (conv.gain_db) | at least 30 dB | 45.3 dB (ss_cold) | |
| LNA bias after trim, 27 C (trim.error_pct) | at most 5 % | 2.57 % (ff_hot, 1.98 V) | 90 runs in all |
| trim reach down / up (trim.span_*_pct) | at least 25 % | 31.5 % / 26.8 % (ff_hot, 1.62 V) | |
| untrimmed spread / trimmed drift -40 to 85 C (reported) | none | up to 36.5 % / 17.8 to 22.6 % | |
| reference start-up (startup.iref_err_pct) | at most 2 % | 0.26 % (ss_cold) | |
| model against transistors (model.gain_err_db) | at most 1.5 dB | not built yet (signoff/pending) | |

All figures: `.ci/run` on a clean clone (signoff run signoff/wurx.toml, whole:
tt, ss_cold, ss_hot, ff_hot, 5 mismatch samples of rx, 90 trim runs), run on
2026-12-22, schematic netlists of every block (nothing extracted yet). The
plot is that run's rx at tt.

What is not met or not built stands in signoff/pending, which CI prints.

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
