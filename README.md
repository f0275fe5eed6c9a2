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

State after review F4 (issue 17): the LNA's coils retuned for gain on
strapped spirals, the trim's mid code recentred, the middle IF pair at
L = 0.25, on issue 16's chain (the package with skin-effect bonds, the LNA
tank's damped return, the AC-coupled detector, the NMOS fast-settle
switches); every RF transient at its converged largest step, 10 ps, bench
burst 5 ps (docs/convergence.md). Every figure below is from one run:
`.ci/run` on a clean clone of commit 56d9dd1 (2026-12-24, empty HOME, a
copy of the lock beside it): 125 tests passed; signoff/lna.toml, mixer.toml
and wurx.toml each SIGNOFF PASS (wurx: 47 of 47 rows, 5 of 5 faults
caught; lna: DRC, LVS, extraction and the layout fault); exit 0; CI printed
92 min 22 s and 444 core-minutes of CPU, with four to six other ngspice runs
sharing the machine throughout. The same benches passed again in the
clean-clone run of 638952e (2026-12-24) on a machine where one ngspice
thread is about half as fast: 177 min 8 s and 1099 core-minutes, over CI's
own 120 minutes (docs/convergence.md, the CI cost table). Since 2026-12-25
every RF bench but mixer has the same LO waveform written without
breakpoints, and bench burst is back at its 10 ps step (docs/convergence.md,
the last section): the clean-clone run of 42cf3da on that slower machine
passed again (125 tests; lna, mixer and wurx SIGNOFF PASS, 47 of 47 rows,
5 of 5 faults) and printed 141 min 35 s and 948 core-minutes; every figure
it shares with the table below is within the tolerances stated in
docs/convergence.md but ff_hot's conversion gain, 0.39 dB over the pulse's
(pending lo-trap-ff-hot);
the table keeps 56d9dd1's figures. The clean-clone run of 08708b5
(2026-12-26, nothing else running) passed again (125 tests; lna, mixer
and wurx SIGNOFF PASS, 47 of 47 rows, 5 of 5 faults) and printed 52 min 3 s
and 376 core-minutes. The CPU budget of 200 core-minutes is
not met (pending ci-time). In signoff/wurx.toml the lna
and mixer are their extracted layout and iref, iffilt, ifamp, envdet and cmp their schematics;
rows marked model are the Python model's figures (docs/model.md). All rows,
as signoff wrote them, are in docs/datasheet.md.

| row | limit | tt | worst over the corners (where) |
|---|---|---|---|
| flag delay, worst edge, -45 dBm (rx.edge_ns) | at most 200 ns | 109.4 ns; 107.4 to 114.4 ns over the five mismatch samples | 139.5 ns (ss_hot) |
| false FLAG edges, power-down and start-up included (rx.false_edges) | 0 | 0 | 0 at the four corners and five mismatch samples |
| READY after enable (rx.ready_us) | at most 3 us | 2.46 us | 2.87 us (ss_hot); 2.15 to 2.90 us at the supply ends, 2.43 to 2.49 us over 30 timer samples |
| LNA current / worst IF node / detector settling at 3 us (rx.settle_*) | at most 2 % | 0.023 / 0.014 / 0.001 % | 0.144 / 0.069 / 0.026 % (ss_cold) |
| active power, LO excluded (rx.power_mw) | at most 6 mW, tt | 5.31 mW | - |
| LNA S11, 2.4 to 2.5 GHz, package in place (lna.s11_db) | at most -8 dB (stretch -10) | -14.5 dB | -11.2 dB (ff_hot); signoff/lna.toml -10.8 dB (ff_hot) |
| LNA noise figure, .noise, 290 K (lna.nf_db) | at most 6 dB | 4.02 dB | 5.20 dB (ss_hot) |
| LNA stability mu, 0.1 to 40 GHz, skin-effect bonds (lnastab, review F3) | at least 1 (aim 1.05) | 1.062 | 1.055 (ss_hot) |
| conversion gain, pin to IFO at 20 MHz (conv.gain_db) | at least 30 dB | 63.62 dB | 60.93 dB (ss_cold) |
| mixer and filter gain into the real IF stage (signoff/mixer.toml) | at least +1 dB | +1.89 dB | +1.75 dB (ss_hot) |
| every IF node's common mode at 3.1 us against 20 us (settle.if_settle_pct) | at most 2 % | 0.048 % | 0.203 % (ss_hot); 0.064 to 0.902 % over 30 samples at ss_cold and ss_hot (review F2) |
| fast-settle switch, gate to VCM while READY is low (ifsw, review F2) | at most 20 kohm | 0.18 kohm | 4.42 kohm (ss_cold); 12.5 kohm over 30 samples at ss_cold; off: at least 271 kohm |
| ripple at the comparator's input over h, sensitivity's IF level, 30 samples a corner (ripple, review F1) | at most 1 | - | 0.57 (ff_hot sample 22), 90 samples at ss_cold, ss_hot, ff_hot |
| flag delay / false edges at -10 dBm (strong, own rows) | at most 200 ns, 0 | 137.8 ns, 0 | 182.6 ns (ss_hot), 0 |
| flag delay / false edges, +-6.4 mV at THR, -45 dBm (burst, own rows) | at most 200 ns, 0 | - | 156.5 ns, 0 (ss_hot) |
| the same at the model's sensitivity + 1 dB (burst, own rows wake_sens_*, quiet_sens_*) | at most 200 ns, 0 | 71.2 ns, 0 at -65.9 dBm | 95.5 ns (ss_cold, -65.6 dBm), 0 at every corner |
| model against transistors, conversion gain (model.gain_err_db) | at most 1.5 dB | 0.65 dB | 0.65 dB (tt); least 0.38 dB |
| sensitivity, miss and false wake 1e-3 at 250 kb/s, model (stretch) | at most -65 dBm | -66.9 dBm | -65.8 dBm (ff_hot): met at every corner |
| IF stages' gain at 20 MHz, first / middle / limiting (modelif) | at least 10 dB each | 14.8 / 14.8 / 11.5 dB | 14.7 / 14.5 / 11.2 dB |
| power-down current at 85 C (pdown.idd_ua) | at most 1 uA | 0.028 uA | 0.203 uA (ff_hot) |
| trim error / reach (trim, 90 runs) | at most 5 %, at least 25 % | - | 2.90 %, 39.4 / 32.7 % |

The figures come from benches shown converged in their step: each at its
largest step and at half of it within its tolerance stated beforehand, at
tt and ss_hot (docs/convergence.md: issue 16's table, and issue 17's for
the benches its chain changed; the halved-step runs of rx and burst need
ngspice's breakpoint spacing set, signoff/notes/wurx-fine.toml; bench burst
carries it itself at its 5 ps step). The sensitivity stretch is won back
(review F4, docs/model.md): -66.9 to -65.8 dBm against -64.6 to -63.2 dBm on
issue 16's chain; more IF gain reached -69 dBm in the model but lengthened
the -10 dBm off edge past 200 ns (docs/failures/ifamp-f4-strong-offedge.md).
The project's own burst rows run on two short benches from the enabled
operating point (strong, burst) in place of 14 rx-length runs; against those
runs every figure agreed within 0.7 ns of flag delay and the same edge
counts at every corner on issue 16's chain (docs/convergence.md, "Reference
table"; not rerun on issue 17's).

What is not met or not built stands in signoff/pending, which CI prints:
among them the CPU budget (ci-time: the nine locked rx runs alone take about
216 CPU-minutes at the converged step), the margin after forty strong
bursts at ss_cold (envdet-train-gap), a FLAG pulse on a shallow supply dip
(supply-shallow-dip-flag) and the coils' geometry, estimated and not drawn
(coil-geometry).

![rx at tt](docs/img/rx_tt.png)

Bench rx at tt, from the clean-clone CI run of 56d9dd1 (2026-12-24), the
chain of issue 17 at the 10 ps step (wurx/plot_rx.py). The model's curves and the rows' earlier figures are
in docs/datasheet.md, with its note on which run each comes from.

![drawn core](docs/img/core.png)

## Commands

    make            # the whole receiver at typical (bench rx) and its plot, docs/img/rx_tt.png
    make test       # what CI runs: pytest, the drawn core's GDS and extraction, then
                    # signoff run on each configuration in signoff/
    make gds        # the drawn core from layout/core.py into build/gds/ (never committed)
    make extract    # Magic's extraction of it, parallel fingers merged (layout/merge.py)
    make lydrc      # the kit's sky130A.lydrc with its FEOL group on, on the drawn core:
                    # each rule's count (layout/drc_counts.py; docs/layout.md)
    make crossings  # each block's shortest bench at the crossing corners (docs/crossings.md)
    make trim300    # 300-part trim lots at ss_cold and ff_hot, summarised (docs/lna.md)
    make notes      # the design notes' own benches (signoff/notes/), the LNA's S11/NF curves
                    # and each block's supply current (bench budget)
    make datasheet  # the model at the four corners, conv at three levels, the model's curves
    make noiserates # the model's miss and false-wake rates counted on the IF back end's
                    # transistors with a seeded noise record (review E5, docs/model.md)
    make bondsweep  # bench lnastab with the ground bonds' inductance swept (review E1)
    make convergence  # every RF transient at 10 ps and at 5 ps, tt and ss_hot (review F7)
    make reference  # the short benches strong and burst against rx-length runs, every corner
    python3 -m wurx.costs FOLDER  # each bench's timepoints, iterations and load share
                    # from a run's logs (.option acct; docs/convergence.md)

`signoff` is a tool the project needs (on PATH; `signoff help`). Its last
line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed is on signoff/pending. `.ci/run` installs what
the project uses, runs `make test`, prints signoff/pending, and ends with its
duration and its summed CPU time (its children's, read by `times` in its own
shell; a line it cannot read fails CI).

## Layout of the repository

cells/ one block a file, the top (wurx.spice: the die wurx_die and the
board's view wurx) and the package model (package.spice); benches/ one ngspice deck
a bench; layout/ the klayout.db script of the drawn core, its plot, the
finger merge and the DRC report counts; wurx/ the tester's trim procedure (trim.py), its bench
(trimbench.py), the lot summary (trimlot.py), the LNA stability measurement
(stability.py), the receiver's model (model.py) and its bench (modelbench.py),
the noise bench that counts the model's rates on the transistors (noisebench.py),
the bond ladder's fit (bond.py), the run-cost table (costs.py),
and the plots (plot_rx.py, plot_lna.py, plot_model.py); signoff/ the configurations (wurx, lna, mixer),
the locked limits' copy, the pending list, and crossings/ and notes/ (run by
make targets, outside CI); tests/ pytest, with cases/ (own inputs) and
faults/ (planted patches); docs/ one design note a block, layout.md,
crossings.md, model.md, datasheet.md, failures/, review.md.
