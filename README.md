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

State after review F (issue 16): the chain on its package with skin-effect
bonds, the LNA tank's damped return, the AC-coupled detector and the NMOS
fast-settle switches, every RF transient at its converged 10 ps largest
step (docs/convergence.md). Every figure below is from one run: `.ci/run` on
a clean clone of commit 2a82215 (2026-12-23, empty HOME, a copy of the lock
beside it): 125 tests passed; signoff/lna.toml, mixer.toml and wurx.toml
each SIGNOFF PASS (wurx: 47 of 47 rows, 5 of 5 faults caught; lna: DRC, LVS,
extraction and the layout fault); exit 0; CI printed 84 min 14 s and 411
core-minutes of CPU, with two to six other ngspice runs sharing the machine
throughout. The CPU budget of 200 core-minutes is not met (pending ci-time).
In signoff/wurx.toml the lna and mixer are their extracted layout and iref,
iffilt, ifamp, envdet and cmp their schematics; rows marked model are the
Python model's figures (docs/model.md). All rows, as signoff wrote them, are
in docs/datasheet.md.

| row | limit | tt | worst over the corners (where) |
|---|---|---|---|
| flag delay, worst edge, -45 dBm (rx.edge_ns) | at most 200 ns | 112.0 ns; 107.7 to 118.6 ns over the five mismatch samples | 132.6 ns (ss_hot) |
| false FLAG edges, power-down and start-up included (rx.false_edges) | 0 | 0 | 0 at the four corners and five mismatch samples |
| READY after enable (rx.ready_us) | at most 3 us | 2.46 us | 2.87 us (ss_hot); 2.15 to 2.90 us at the supply ends, 2.43 to 2.49 us over 30 timer samples |
| LNA current / worst IF node / detector settling at 3 us (rx.settle_*) | at most 2 % | 0.023 / 0.014 / 0.001 % | 0.147 / 0.068 / 0.025 % (ss_cold) |
| active power, LO excluded (rx.power_mw) | at most 6 mW, tt | 5.17 mW | - |
| LNA S11, 2.4 to 2.5 GHz, package in place (lna.s11_db) | at most -8 dB (stretch -10) | -16.1 dB | -11.6 dB (ff_hot); signoff/lna.toml -15.5 dB tt, -11.0 dB ff_hot |
| LNA noise figure, .noise, 290 K (lna.nf_db) | at most 6 dB | 3.74 dB | 4.89 dB (ss_hot) |
| LNA stability mu, 0.1 to 40 GHz, skin-effect bonds (lnastab, review F3) | at least 1 (aim 1.05) | 1.055 | 1.054 (ss_hot) |
| conversion gain, pin to IFO at 20 MHz (conv.gain_db) | at least 30 dB | 60.89 dB | 57.89 dB (ss_cold) |
| mixer and filter gain into the real IF stage (signoff/mixer.toml) | at least +1 dB | +1.95 dB | +1.77 dB (ss_hot) |
| every IF node's common mode at 3.1 us against 20 us (settle.if_settle_pct) | at most 2 % | 0.065 % | 0.107 % (ss_cold); 0.083 to 0.892 % over 30 samples at ss_cold and ss_hot (review F2) |
| fast-settle switch, gate to VCM while READY is low (ifsw, review F2) | at most 20 kohm | 0.18 kohm | 4.42 kohm (ss_cold); 10.2 kohm over 30 samples at ss_cold; off: at least 271 kohm |
| ripple at the comparator's input over h, sensitivity's IF level, 30 samples a corner (ripple, review F1) | at most 1 | - | 0.53 (ss_cold sample 8), 90 samples at ss_cold, ss_hot, ff_hot |
| flag delay / false edges at -10 dBm (strong, own rows) | at most 200 ns, 0 | 119.6 ns, 0 | 161.5 ns (ss_hot), 0 |
| flag delay / false edges, +-6.4 mV at THR, -45 dBm (burst, own rows) | at most 200 ns, 0 | - | 149.7 ns, 0 (ss_hot) |
| the same at the model's sensitivity + 1 dB (burst, own rows wake_sens_*, quiet_sens_*) | at most 200 ns, 0 | 70.8 ns, 0 at -63.6 dBm | 91.7 ns (ss_cold, -62.9 dBm), 0 at every corner |
| model against transistors, conversion gain (model.gain_err_db) | at most 1.5 dB | 0.80 dB | 0.95 dB (ff_hot); least 0.43 dB |
| sensitivity, miss and false wake 1e-3 at 250 kb/s, model (stretch) | at most -65 dBm | -64.6 dBm | -63.2 dBm (ss_hot): missed (pending sensitivity-package) |
| IF stages' gain at 20 MHz, first / middle / limiting (modelif) | at least 10 dB each | 14.9 / 13.6 / 11.5 dB | 14.8 / 13.4 / 11.2 dB |
| power-down current at 85 C (pdown.idd_ua) | at most 1 uA | 0.028 uA | 0.203 uA (ff_hot) |
| trim error / reach (trim, 90 runs) | at most 5 %, at least 25 % | - | 2.91 %, 39.7 / 33.2 % (ff_hot) |

The rx-length figures come from benches shown converged in their step: each
figure at 10 ps and at 5 ps within its tolerance stated beforehand at tt and
ss_hot (docs/convergence.md, "Convergence table"; the 5 ps runs of rx and
burst need ngspice's breakpoint spacing set, signoff/notes/wurx-fine.toml).
One bench is not: burst at ss_hot's sensitivity level, whose worst edge
moves 3.0 ns (88.6 to 85.6 ns) when its step is halved, over the 2 ns
stated, so row wake_sens_ss_hot's figure does not stand as converged; at
ss_cold's level it moves 2.36 ns, so wake_sens_ss_cold's does not either
(pending burst-sens-step).
The project's own burst rows run on two short benches from the enabled
operating point (strong, burst) in place of 14 rx-length runs; against those
runs every figure agreed within 0.7 ns of flag delay and the same edge
counts at every corner (docs/convergence.md, "Reference table").

What is not met or not built stands in signoff/pending, which CI prints:
among them the CPU budget (ci-time: the nine locked rx runs alone take about
216 CPU-minutes at the converged step), the sensitivity stretch row, the
margin after forty strong bursts at ss_cold (envdet-train-gap) and a FLAG
pulse on a shallow supply dip (supply-shallow-dip-flag).

![rx at tt](docs/img/rx_tt.png)

Bench rx at tt, from the clean-clone CI run of 2a82215 (2026-12-23), the
chain of issue 16 at the 10 ps step (wurx/plot_rx.py). The model's curves and the rows' earlier figures are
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
a bench; layout/ the klayout.db script of the drawn core, its plot and the
finger merge; wurx/ the tester's trim procedure (trim.py), its bench
(trimbench.py), the lot summary (trimlot.py), the LNA stability measurement
(stability.py), the receiver's model (model.py) and its bench (modelbench.py),
the noise bench that counts the model's rates on the transistors (noisebench.py),
the bond ladder's fit (bond.py), the run-cost table (costs.py),
and the plots (plot_rx.py, plot_lna.py, plot_model.py); signoff/ the configurations (wurx, lna, mixer),
the locked limits' copy, the pending list, and crossings/ and notes/ (run by
make targets, outside CI); tests/ pytest, with cases/ (own inputs) and
faults/ (planted patches); docs/ one design note a block, layout.md,
crossings.md, model.md, datasheet.md, failures/, review.md.
