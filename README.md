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

Every figure below is from one run: `.ci/run` on a clean clone of commit
5f9619f, 2026-12-22, empty HOME (`signoff run` on signoff/lna.toml, mixer.toml
and wurx.toml, whole; 47 min 8 s). It was run again on 8fd971d (the review's
mends: bench and script code shared, no circuit changed), 42 min 29 s, with
the same values.csv in all three configurations, every row met and every
fault caught. In signoff/wurx.toml the lna and mixer are
their extracted layout (Magic's extraction, parallel fingers merged,
docs/layout.md) and iref, iffilt, ifamp, envdet and cmp their schematics
(junction areas, estimated wire loads); signoff labels such rows "on the
schematic", since not every block of the bench is drawn. signoff/lna.toml
and mixer.toml hold the drawn cell alone extracted. Rows marked model are
the Python model's figures (docs/model.md), from block runs at the corner.

| row | limit | worst over the four corners (where) | at tt |
|---|---|---|---|
| flag delay, worst edge, -45 dBm (rx.edge_ns) | at most 200 ns | 121.8 ns (ss_cold) | 110.0 ns; 104.0 to 113.0 ns over 5 mismatch samples |
| flag delay, worst edge, -10 dBm (own row, review D1) | at most 200 ns | 133.9 ns (ss_hot) | 105.5 ns |
| flag delay with the 3-sigma slicer offset, +-5.5 mV at THR (own row, C2) | at most 200 ns, ss_hot | 130.7 ns (-5.5 mV) | |
| false FLAG edges, power-down and start-up included (rx.false_edges), also at -10 dBm and with the offset | 0 | 0 | 0 in each of 5 mismatch samples |
| READY after enable (rx.ready_us, own row) | at most 3 us | 2.88 us (ss_hot) | 2.47 us |
| READY after enable at 1.62 and 1.98 V (startup, own row, D3) | 2 to 3 us | 2.17 to 2.92 us (ss_hot, 1.98 V) | |
| READY after a supply ramp / a dip to 1.0 V, EN tied high (supply, own rows, D2) | 2 to 3 us, no FLAG edge | 2.18 to 2.86 / 2.20 to 2.89 us, 0 edges | |
| LNA current settling at 3 us (rx.settle_lna_pct) | at most 2 % | 0.143 % (ss_cold) | |
| IF common mode settling at 3 us (rx.settle_ifcm_pct) | at most 2 % | 0.013 % (ss_cold) | |
| detector baseline settling at 3 us (rx.settle_det_pct) | at most 2 % | 0.028 % (ss_cold) | |
| active power, LO excluded (rx.power_mw) | at most 6 mW, tt | | 4.95 mW |
| power-down current at 85 C (pdown.idd_ua) | at most 1 uA | 0.20 uA (ff_hot) | |
| LNA S11, 2.4 to 2.5 GHz (lna.s11_db) | at most -8 dB (stretch -10) | -14.4 dB (ss_cold); -14.3 dB in signoff/lna.toml | -19.7 dB |
| LNA noise figure, .noise with the LO static, an estimate, 290 K (lna.nf_db) | at most 6 dB | 3.97 dB (ss_hot) | 3.04 dB |
| LNA stability factor mu, 0.1 to 10 GHz (lnastab, own row) | at least 1 | 1.011 (ss_cold) | 1.014 |
| conversion gain, pin to IFO at 20 MHz, -70 dBm (conv.gain_db) | at least 30 dB | 63.2 dB (ss_cold) | 65.9 dB |
| mixer and filter gain into the real IF stage (signoff/mixer.toml, own row) | at least +1 dB | +1.81 dB (ff_hot) | |
| IF stages' gain at 20 MHz, first / middle / limiting (model block runs, own rows) | at least 10 dB each | 14.95 / 13.50 / 11.26 dB | 15.03 / 13.76 / 11.55 dB |
| LNA bias after trim, 27 C (trim.error_pct) | at most 5 % | 3.24 % (ff_hot, 1.62 V) | 90 runs in all |
| trim reach down / up (trim.span_*_pct) | at least 25 % | 40.1 % / 33.8 % (ff_hot, 1.62 V) | |
| untrimmed spread / trimmed drift -40 to 85 C (reported) | none | up to 33.0 % / 18.8 to 22.1 % | |
| reference start-up (startup.iref_err_pct) | at most 2 % | 0.039 % (ss_cold) | 0.008 % |
| model against transistors, conversion gain (model.gain_err_db) | at most 1.5 dB | 0.92 dB (tt); 0.56 to 0.92 dB | 0.92 dB |
| sensitivity, miss and false-wake rates 1e-3 at 250 kb/s, model, noise from .noise (stretch) | at most -65 dBm | -66.9 dBm (ss_hot, ff_hot) | -68.4 dBm |
| DRC (KLayout, Magic), LVS (netgen) of lna and mixer | clean, match | clean, match | |

The planted faults are caught in that run: the trim search reversed (logic),
the start-up device on the wrong node (circuit, startup row), a trim leg's
gate without its via (layout, LVS of lna) and the limiting IF stage's load
resistors halved (circuit, the model's if2_gain: 7.45 to 8.25 dB against
10). All three configurations end SIGNOFF PASS; signoff/pending lists what
is still open beyond the rows (the review's remaining items).

The sensitivity stretch (review D8) came from a middle IF stage ahead of
the detector (docs/failures/sensitivity-stretch.md, docs/model.md); the
receiver at the model's level with the slicer offset against it follows
every edge (bench rx_offset at -68.0 dBm, tt, and -66.6 dBm, ss_hot).
CI now takes 42 to 47 minutes against the 30 it aims at: the rx-length runs grew
with the third stage, and the model bench and its fault add eight runs of
about 6 minutes each.

Runs outside CI, recorded: the crossing corners (`make crossings`,
docs/crossings.md, one miss listed), 300-part trim lots at ss_cold and
ff_hot (`make trim300`, docs/lna.md: none out of span), the review's
findings D1 to D9 (docs/review.md).

What is not met or not built stands in signoff/pending, which CI prints.

![rx at tt](docs/img/rx_tt.png)

Bench rx at tt, from the CI run above (wurx/plot_rx.py). The model's curves
(conversion gain and wake rates against level) and every row with its
typical and worst figure are in docs/datasheet.md.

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
