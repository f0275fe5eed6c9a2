# pearl-wake wurx: 2.45 GHz wake-up receiver macro on SKY130

`wurx` is a transistor-level hard macro for a wireless MCU: an on-off-keyed
2.45 GHz burst at the antenna pin becomes a logic wake flag, settled within
3 us of enable so that the MCU can duty-cycle it. Supply 1.62 to 1.98 V,
-40 to 85 C. The LNA (with its bias mirror and trim legs) and the mixer
switches are the drawn core (layout/core.py, docs/layout.md); the other
blocks are schematics. Every receiver row runs with the core extracted and
with a QFN package model between the board and the die (cells/package.spice:
bonds, pads, ESD; the LNA's own RF ground pins; docs/package.md).

```
 board │ package (bonds, pads, ESD)  │ die (wurx_die)
 RFIN ─┼─bond─pad─┼─Lg─[lna: CB─M1(+Cd) ─La─ M2]─Lout─ITEST pad ─bond─ (= VDD on the board)
       │          │     Ls─VSSLS pad ─2 bonds─┐          VSSRF pad (tank, cascode decap, LNA ties) ─3 bonds─┐
       │          │                          └─Cc─[mixer: 2 NMOS switches, fast-settle bias]─IF±─[iffilt RC, held]─
       │          │   ─[ifamp]─[ifamp]─[ifamp, limits]─IFO± (each with its fast-settle path while READY is low)
 EN ─[iref: beta multiplier (weak inv.), start-up, EN/ENB, ready timer]─ Iu, READY ─[lna: M3 mirror, 4-bit trim legs]
 TRIM[3:0] ─────────────────────────────────────────────────────────────────┘
 IFO± ─[envdet: SF squaring detector ─ 40 MHz twin-T notch ─ DET; replica threshold THR, FLAG-switched hysteresis] ─[cmp]─ FLAG
```

The LNA is a cascode with inductive source degeneration, with a capacitor Cd
across the input device's Cgs and an interstage coil La, sized from "A 1.2V
2.4GHz Integrated Direct Downconversion Receiver Front-End", Section 2,
equations 1 to 13 (docs/lna.md). Coils are on-chip spirals, lumped models
with Q = 10 and their substrate capacitance (cells/coil.spice), outside the
drawn core.

## Results (lna and mixer extracted, other blocks schematic)

State after review E (issue 11): the receiver on its package. A clean-clone
run of `.ci/run` on commit 6cbad48 (2026-12-23, empty HOME, a copy of the
lock beside it) was started; in it signoff/lna.toml and signoff/mixer.toml
ended SIGNOFF PASS (DRC, LVS, extraction, their rows and the layout fault);
signoff/wurx.toml had not finished when the session ended: with the package
and the fast-settle path each rx-length run takes about 22 minutes of CPU,
against about 10 before, so the configuration's 23 such runs did not fit
the session (pending ci-time); the rx runs that finished in it (the four
corners and the five mismatch samples, by 07:12) are in the table. The other rows
are given from the development runs named (`signoff sim signoff/wurx.toml BENCH --corner C`,
2026-12-23, the same netlists as the commit unless said), not from a CI run.
In signoff/wurx.toml the lna and mixer are their extracted layout and iref,
iffilt, ifamp, envdet and cmp their schematics; rows marked model are the
Python model's figures (docs/model.md).

| row | limit | tt | worst over the four corners | run |
|---|---|---|---|---|
| flag delay, worst edge, -45 dBm (rx.edge_ns), package in place | at most 200 ns | 118.6 ns; 113.1 to 119.2 ns over the five mismatch samples | 145.1 ns (ss_hot) | the clean-clone CI run of 6cbad48, its finished rx runs (wurx.toml unfinished) |
| false FLAG edges, power-down and start-up included (rx.false_edges) | 0 | 0 | 0 at the four corners and five mismatch samples | the same runs |
| READY after enable (rx.ready_us) | at most 3 us | 2.46 us | 2.87 us (ss_hot) | the same runs |
| LNA current / worst IF node / detector settling at 3 us (rx.settle_*) | at most 2 % | 0.03 / 0.08 / 0.004 % | 0.15 / 0.48 / 0.03 % (ss_cold, ss_cold, ss_hot) | the same runs; settle_ifcm now the worst of eight IF nodes (E3) |
| active power, LO excluded (rx.power_mw) | at most 6 mW, tt | 5.16 mW | (7.90 mW at ff_hot, no row) | the same runs |
| LNA S11, 2.4 to 2.5 GHz, package in place (lna.s11_db) | at most -8 dB (stretch -10) | -16.0 dB | -11.7 dB (ff_hot) | the CI run above (wurx.toml's finished lna runs); signoff/lna.toml there: -15.4 dB tt, -11.2 dB ff_hot |
| LNA noise figure, .noise, 290 K (lna.nf_db) | at most 6 dB | 3.85 dB | 4.92 dB (ss_hot) | the CI run above |
| LNA stability mu, 0.1 to 40 GHz, package in place (lnastab) | at least 1 | 1.027 | 1.026 (ss_hot) | the CI run above, with the bonds' loss (1.005 to 1.008 without it, bench lnastab); make bondsweep (without it): VSSRF bonds 0.25 to 40 nH, each VSSLS bond at least 0.75 nH (docs/package.md) |
| conversion gain, pin to IFO at 20 MHz (conv.gain_db) | at least 30 dB | 60.05 dB | 57.98 dB (ss_cold) | the CI run above |
| mixer and filter gain into the real IF stage (signoff/mixer.toml) | at least +1 dB | +1.86 dB | +1.70 dB (ff_hot) | the CI run above |
| every IF node's common mode at 3.1 us against 20 us (settle.if_settle_pct, own row, E3) | at most 2 % | 0.10 % | 1.33 % (ss_cold, the filter outputs) | bench settle |
| READY after enable (rx.ready_us, startup, ready; own rows) | 2 to 3 us | 2.46 us | 2.07 to 2.90 us over the corners, crossings and supply ends; 2.43 to 2.49 us over 30 timer samples at tt | benches startup, ready (docs/iref.md) |
| FLAG edges over the supply ramp and the 1.0 V dip (supply.flag_edges) | 0 | 0 | 0 at the four corners and four crossings | bench supply, after the notch's legs moved to VDD |
| flag delay and false edges at the model's sensitivity + 1 dB, +-6.4 mV at THR (rx_offset, own rows wake_sens_*, quiet_sens_*, E4) | at most 200 ns, 0 | - | 94.3 ns, 0 edges (ss_cold), on the chain before the package at that chain's levels | bench rx_offset, docs/envdet.md; not run at the package's levels (-63.3 to -62.0 dBm) |
| ripple at the comparator's input against h near the sensitivity (E4) | under h | 0.07 h | 0.36 h (ff_hot) | bench back at vif 2 mV (docs/envdet.md) |
| model against transistors, conversion gain (model.gain_err_db) | at most 1.5 dB | 0.70 dB | 0.70 dB (tt); 0.53 to 0.70 dB | bench model, package in place |
| sensitivity, miss and false wake 1e-3 at 250 kb/s, model (stretch) | at most -65 dBm | -64.3 dBm | -63.0 dBm (ff_hot): missed | bench model; pending sensitivity-package |
| IF stages' gain at 20 MHz, first / middle / limiting (modelif) | at least 10 dB each | 15.0 / 13.7 / 11.5 dB | 14.9 / 13.5 / 11.2 dB | bench model's IF deck, four corners |
| supply current, each block (budget) | - | 2.86 mA, 5.15 mW | 3.99 mA (ff_hot) | bench budget (docs/datasheet.md) |
| power-down current at 85 C (pdown.idd_ua) | at most 1 uA | 0.028 uA | 0.203 uA (ff_hot); 0.147 uA at x_ff_rc_high (crossings) | the CI run above; make crossings |
| trim error / reach (trim) | at most 5 %, at least 25 % | - | 2.95 %, 39.6 / 33.2 % at the crossings | make crossings (docs/crossings.md) |
| model's miss rate counted with noise on the transistors (E5) | - | 0 of 1000 misses and false wakes at -76.1 and -74.3 dBm; mended model 6.5e-4 and 1e-5 | - | bench noise on the chain before review E (docs/model.md); not made on this chain |

The planted faults: the trim leg's via (layout) was caught by LVS in the CI
run above; the IF-load fault now reruns bench modelif (the model's IF deck,
AC alone), the start-up fault the startup row, the reversed trim search the
trim tests; they were not run in this session outside that unfinished run.

Crossings rerun on this chain (`make crossings`, docs/crossings.md): every
block's bench met at the four crossings, after one mend (the slicer's notch
made FLAG pulse on a supply dip at three of them,
docs/failures/envdet-notch-supply-lag.md).

What is not met or not built stands in signoff/pending, which CI prints.

![rx at tt](docs/img/rx_tt.png)

Bench rx at tt, from the clean-clone CI run of 8fd971d (2026-12-22), before
the package, the fast-settle path and the notch (wurx/plot_rx.py); not
redrawn on this chain. The model's curves and the rows' earlier figures are
in docs/datasheet.md, with its note on which run each comes from.

![drawn core](docs/img/core.png)

## Commands

    make            # the whole receiver at typical (bench rx) and its plot, docs/img/rx_tt.png
    make test       # what CI runs: pytest, the drawn core's GDS and extraction, then
                    # signoff run on each configuration in signoff/
    make gds        # the drawn core from layout/core.py into build/gds/ (never committed)
    make extract    # Magic's extraction of it, parallel fingers merged (layout/merge.py)
    make crossings  # each block's shortest bench at the crossing corners (docs/crossings.md)
    make trim300    # 300-part trim lots at ss_cold and ff_hot, summarised (docs/lna.md)
    make notes      # the design notes' own benches (signoff/notes/), the LNA's S11/NF curves
                    # and each block's supply current (bench budget)
    make datasheet  # the model at the four corners, conv at three levels, the model's curves
    make noiserates # the model's miss and false-wake rates counted on the IF back end's
                    # transistors with a seeded noise record (review E5, docs/model.md)
    make bondsweep  # bench lnastab with the ground bonds' inductance swept (review E1)

`signoff` is a tool the project needs (on PATH; `signoff help`). Its last
line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed is on signoff/pending. `.ci/run` installs what
the project uses and runs `make test`.

## Layout of the repository

cells/ one block a file, the top (wurx.spice: the die wurx_die and the
board's view wurx) and the package model (package.spice); benches/ one ngspice deck
a bench; layout/ the klayout.db script of the drawn core, its plot and the
finger merge; wurx/ the tester's trim procedure (trim.py), its bench
(trimbench.py), the lot summary (trimlot.py), the LNA stability measurement
(stability.py), the receiver's model (model.py) and its bench (modelbench.py),
the noise bench that counts the model's rates on the transistors (noisebench.py),
and the plots (plot_rx.py, plot_lna.py, plot_model.py); signoff/ the configurations (wurx, lna, mixer),
the locked limits' copy, the pending list, and crossings/ and notes/ (run by
make targets, outside CI); tests/ pytest, with cases/ (own inputs) and
faults/ (planted patches); docs/ one design note a block, layout.md,
crossings.md, model.md, datasheet.md, failures/, review.md.
