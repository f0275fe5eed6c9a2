# Design review table

The findings of the review of the plan (R1 to R7), of its second round
(C1, C2) and of the review of the first cut (D1 to D9), each with the test or
run that answers it. Figures are schematic
runs of 2026-12-22 (`signoff sim signoff/wurx.toml BENCH --corner C`) unless a
row says otherwise; what was not run is said.

| id | finding | answered by | status |
|---|---|---|---|
| R1 | the RF pin grounded M1's gate | MIM DC block CB = 6.6 pF (10.2 Ct) and RB in `cells/lna.spice`; bench `lna` prints id_ma with the 50 ohm source on the pin (1.48 mA at tt); every bench carries the pin load | built, run at tt |
| R2 | the trim corrected a copy, not the LNA | ITEST is the top of Lout, the LNA stack's own supply; bench `trim` reads ITEST and judges it (row trim_bias, 30 runs at tt: worst 1.85 %) | built, run at tt |
| R3 | the slicer window was empty | PMOS-input `cmp` (pair of 20 um^2 or more), FLAG-switched hysteresis leg in `envdet`, window table at ss_hot in docs/cmp.md; rows wake_mismatch, quiet_mismatch | built; the hysteresis is smaller than the 40 MHz ripple (docs/cmp.md), listed in signoff/pending |
| R4 | the off edge was slow | envelope pole near 13 MHz, off-edge formula with numbers in docs/envdet.md; row wake (rx.edge_ns) | built; the limited swing is 146 to 249 mV a side, above the planned 60 to 100 mV (docs/ifamp.md) |
| R5 | FLAG could pulse at enable | ready timer in `iref` gates FLAG in `cmp`; rx.false_edges counts edges from power-down on | built |
| R6 | the trim search trusted stale readings | wurx/trim.py guards; tests/test_trim.py has one case each (wrong echo, repeat, non-finite, outside 0.5 to 2x, out of span, nearer of the last two) | built, tests pass |
| R7 | CI would not fit 30 minutes | rx ends at 6.2 us, 50 ps LO edges, only probed nodes saved, trim loads ngspice once a sample, the logic fault is a command fault | built; CI prints its own duration |
| C1 | the ready timer could release FLAG after 3 us | own row `ready` (rx.ready_us at most 3 us, every corner); the timer was redone for D3 (below) | met at every corner and both supply ends (row ready_supply_ends) |
| C2 | the second IF stage did not limit at ss_hot | IF gain about 25 dB over the two stages (docs/ifamp.md); rows wake_offset and quiet_offset: rx at ss_hot with the 3-sigma slicer offset (5.5 mV, bench slicer, 30 samples with the real iref, docs/cmp.md) applied at THR in each direction | met (README) |

The suggested fix of C1 (an RC charged to a fixed fraction of VDD) was tried
first with a MIM capacitor; its spread over the kit's RC corners was larger
than the window (docs/failures/iref-ready-ratiometric.md). The timer of D3
came back to a fixed fraction of VDD with an NMOS-gate capacitor, which does
not move with the MIM corners, so only res_high_po's spread is left
(docs/iref.md).

## Review of the first cut (D1 to D9)

Figures are schematic runs of 2026-12-22 unless a row says extracted; the
clean-clone CI run's figures are in README.md.

| id | finding | answered by | status |
|---|---|---|---|
| D1 | a strong tone stretched the off edge past 200 ns | the burst's residue on the AC couplings, amplified by the second stage, held DET above THR (docs/failures/ifamp-strong-tone-recovery.md); the two ifamp stages sized apart: a slow first coupling (RB 100 kohm), a fast second one (Cc 1.8 pF, RB 8 kohm) (docs/ifamp.md); rows wake_strong and quiet_strong (bench rx at pin_dbm = -10, every corner) | met on the receiver with the extracted core (README) |
| D2 | READY not armed on power-up with EN tied high | a supply-good detector in `iref`, independent of the core, re-arms the timer, which starts once the supply has settled (docs/iref.md); bench `supply`, rows supply_flag, supply_ready_ramp, supply_ready_dip, every corner | met at every corner and crossing on the 0.3 us ramp and the dip (attempt 2; attempt 1 in docs/failures/iref-supply-dip-rearm.md); on a slow ramp READY can rise before VDD reaches 1.62 V, listed in signoff/pending (ready-slow-ramp) |
| D3 | READY too late at crossed process and supply | timer on an NMOS-gate capacitor discharged to a fixed fraction of VDD, so VDD drops out of the delay (docs/iref.md); row ready_supply_ends (startup.ready_us 2 to 3 us at 1.62 and 1.98 V, every corner) | met at every corner and crossing (docs/crossings.md) |
| D4 | the trim reach was thin against the untrimmed spread | the trim bench prints the signed untrimmed error; larger mirror units and a smaller fixed leg (docs/lna.md, three attempts); `make trim300`: 300 parts at ss_cold and ff_hot, none out of span, margins 7.1 and 12.1 points | met |
| D5 | NF referred to the simulated temperature | bench `lna` prints F = 1 + (F_T - 1) T/290 (row lna_nf; 3.72 dB at ss_hot, the worst) | met |
| D6 | benches loaded blocks with stand-ins | `lna` and `mixer` load the filter with both real ifamp stages biased by iref; the back-end benches (`back`, `back_ac`, `slicer`) use the real iref and the cells as wired in the top; the slicer window (docs/cmp.md) redone with the real reference; the C2 rows wake_offset and quiet_offset (bench rx_offset, +-5.5 mV at THR, ss_hot) | met; the real load cost the mixer 1.7 dB, mended in iffilt (docs/failures/mixer-ifamp-input-load.md) |
| D7 | the worst residual depended on the order for a tie | `trim.worst` gives the positive one of equal magnitudes; test_worst_tie_of_opposite_signs_does_not_follow_the_order | met, test passes |
| D8 | the slicer threshold, not noise, sets the sensitivity | the model (wurx/model.py, bench `model`, docs/model.md) shows it: on the two-stage chain its miss rate fell from 1 to 1e-12 within about 1 dB, near -54 dBm, the noise far under the tone (development runs recorded in docs/failures/sensitivity-stretch.md). The stretch was won by IF gain ahead of the detector: a middle ifamp stage with the first stage's slow coupling, and the first stage's RB raised to 300 kohm so that the -10 dBm off edge holds (attempt 1a failed, attempt 1 failed wake_strong at ff_hot, attempt 2 met); the model gives -68.4 to -66.9 dBm in the clean-clone CI run (README), and `rx_offset` at the model's level with +5.5 mV at THR follows every edge (tt, ss_hot; docs/model.md) | met: the model's sensitivity and the rows in README; the stored-offset threshold was not needed |
| D9 | no channel or image selectivity | the I/Q channel and an IF band-pass | later work, outside this specification |

Also asked with D1 to D9: the LNA's two-port stability (row lna_stability,
bench `lnastab`: mu at least 1.012 from 0.1 to 10 GHz at every corner), the
crossings (docs/crossings.md) and the start-up fault (tests/faults/
startup_wrong_node.patch, a [[fault]] on the startup row).

## Review of the signed-off receiver (E1 to E6)

Figures are from the clean-clone CI run of 2a82215 (README.md) unless a row
names another run; "schematic" and "extracted" as there (lna and mixer
extracted, the other blocks schematic; the package and coils are models
outside the IP).

| id | finding | answered by | status |
|---|---|---|---|
| E1 | the LNA was stable only on an ideal die ground | the LNA's own RF ground pin VSSRF (three bonds) for the cascode gate's decap, the tank capacitors, the ITEST decap and the LNA's substrate ties; Ls returned on its own pin VSSLS (two bonds: sharing VSSRF gave mu 0.66 at 4 GHz, docs/failures/lna-shared-ground-bond.md); about 175 ohm of damping in the cascode gate's decap path and the tank damping at 600 ohm (cells/lna.spice, layout/core.py); bench `lnastab` with the package, 0.1 to 40 GHz; row lna_stability at every corner; `make bondsweep`: the largest and least bond inductances (docs/lna.md, docs/package.md) | met in development runs: mu at least 1.005 from 0.1 to 40 GHz at the four corners and 1.003 at the crossings (bench lnastab, 2026-12-23); each VSSRF bond 0.25 to 40 nH keeps mu >= 1.004, each VSSLS bond must be 0.75 nH or more (make bondsweep); lna DRC and LVS clean in the clean-clone run of 6cbad48; signoff/wurx.toml not finished in CI (pending ci-time) |
| E2 | no RF bench had a pad | the package model cells/package.spice (pads, ESD, bonds, every coil an on-chip spiral with its substrate capacitance) inside the top `wurx`, so every receiver bench carries it, and in the LNA, mixer, stability, trim and model decks; the die's decoupling (die_decap, damped); Lg, Ls and Lout retuned; values and reasons in docs/package.md and the datasheet's operating conditions; rows lna_s11, lna_nf, conv_gain, mixer_gain at every corner | met in development runs: S11 -11.5 to -20.8 dB, NF 3.72 to 4.88 dB, conversion gain 58.1 to 60.8 dB at the four corners (benches lna, conv); signoff/lna.toml s11 and signoff/mixer.toml SIGNOFF PASS in the clean-clone run of 6cbad48; the sensitivity stretch row is missed with the package (pending sensitivity-package) |
| E3 | the IF settling row read the one IF node that cannot move | a fast-settle path while READY is low: each ifamp stage's RB bypassed by a PMOS switch and a second VCM stack, a low-impedance copy of the mixer's bias divider on RFM (cells/ifamp.spice, cells/mixer.spice, layout/core.py fast_copy); rx's settle_ifcm is the worst of eight IF common modes (benches/if_nodes.inc; ifcm_node names it); bench `settle` (static LO, to 20 us) and row if_settle against the true final at every corner | met in development runs: worst IF node within 0.09 to 1.33 % of its 20 us value at 3.1 us at the four corners and 0.11 to 0.57 % at the crossings (bench settle); rx's settle_ifcm on the worst node 0.08 % (tt) and 0.48 % (ss_cold) (bench rx, before the package's last change) |
| E4 | FLAG could chatter near the model's sensitivity | a twin-T notch at the IF's second harmonic between the followers' node and the comparator's DET input (cells/envdet.spice; a single pole and a filtered THR failed, docs/failures/envdet-single-pole-delay.md, envdet-thr-kickback.md); rows wake_sens_* and quiet_sens_* (bench rx_offset at the model's sensitivity + 1 dB at each corner, the slicer's 3-sigma offset, +-6.4 mV, in each direction); the -10 dBm off edge (row wake_strong) rerun; `make crossings` rerun (docs/crossings.md) | met in development runs: ripple at the comparator's input 0.07 to 0.36 h near the sensitivity (bench back); rx_offset at the model's sensitivity + 1 dB with +-5.5 mV: worst edge 94.3 ns, no false edge, at the four corners, on the chain before the package; the rows now sit at the package's levels with +-6.4 mV (the slicer's measured 3 sigma) and were not run there (pending ci-time); the -10 dBm off edge 170.6 ns at ss_hot; crossings rerun, no chatter |
| E5 | the model's rates were never checked with noise | bench `noise` (`make noiserates`, wurx/noisebench.py): the IF back end's transistors driven by the tone and a seeded noise record shaped to the model's density, 2000 bits at 250 kb/s a level, missed and false bits counted; the counts disagreed with the model's one-decision law, and the model was mended (FLAG as a two-state chain with its hysteresis, docs/failures/model-rates-one-decision.md); the DET noise bandwidth measured through the notch; the slicer's sigma from bench slicer per corner, the largest taken (docs/model.md) | counted on the chain before review E: 0 misses and 0 false wakes in 1000 on and 1000 off bits at two levels against the first model's 0.29 / 0.028 and 0.043, the model mended to agree (docs/model.md); on the final chain of issue 17 at tt, 194 and 6 misses in 1000 on bits against the model's 0.267 and 0.0254, no false wake (the model 0.04 to 0.17 dB pessimistic in level; docs/model.md) |
| E6 | READY and the trim switches had thin margins | the timer's resistor recentred (READY 2.07 to 2.90 us over the corners, crossings and supply ends, bench `ready`; row ready_mismatch over 30 samples); shallow dips to 1.40 and 1.55 V run (bench supply, vdip); docs/iref.md on the kit's oxide scaling corrected; the trim legs' switches at L = 0.3 | partly met: READY 2.07 to 2.90 us over the corners, crossings and supply ends (in 2 to 3 us; the 2.0 to 2.7 us window is out of reach for the RC timer, pending ready-window-2p7); 2.43 to 2.49 us over 30 timer samples; dips to 1.40 and 1.55 V: READY stays high, no FLAG edge; trim switches at L = 0.3 (37 pA into the mirror at code 0, ff_hot) |

## Review of the receiver on its package (F1 to F7)

Figures are from the clean-clone CI run of 2a82215 (README.md) unless a row
names another run (development runs: `signoff sim`, 2026-12-23, lna and
mixer extracted, the other blocks schematic).

| id | finding | answered by | status |
|---|---|---|---|
| F1 | the slicer's ripple margin was gone over mismatch: the limiting stage's offset made a ripple at the IF fundamental | the detector's followers AC-coupled from IFO (3.6 pF, gates held on the IF common mode CMX through 0.6 Mohm, tied to it while READY is low), the sinks 1.2 times larger to win back the off edge a long strong train costs (cells/envdet.spice; docs/failures/envdet-if-offset-ripple.md, envdet-ac-coupling-creep.md); row ripple_mismatch (bench ripple: one burst at the sensitivity's IF level, no LO, 30 samples at ss_cold, ss_hot and ff_hot); the -10 dBm off edge (rows wake_strong, bench backtrain's forty bursts) and the slicer offset (bench slicer, 30 samples a corner: 3 sigma at most 5.8 mV, inside the rows' 6.4 mV) checked again | ripple over h at most 0.53 over the 90 samples (ss_cold sample 8; was 0.94); after forty strong bursts at one IF phase the margin at rest less h is smaller than the slicer's 3 sigma at ss_cold (pending envdet-train-gap) |
| F2 | the fast-settle switch was nearly off at ss_cold; settling failed over mismatch there | the RB bypass an nfet_01v8 with its body on VCM (its own p-well in a deep n-well), gated by not-READY at VDD, 7/12-size dummies, a small one on the limiting stage (cells/ifamp.spice; a native device was tried and dropped as outside the specification's four devices, docs/failures/if-settle-switch-off-cold.md); bench ifsw (the switch alone) with rows if_switch_on (at most 20 kohm, every corner and 30 samples at ss_cold) and if_switch_off; row if_settle_mismatch (bench settle, 30 samples at ss_cold and ss_hot); faults if_switch_pmos and if_switch_body_vss | met: settling 0.083 to 0.892 % over 30 samples at each of ss_cold and ss_hot (worst ss_hot sample 13; was up to 2.32 %); the switch at most 10.2 kohm over 30 samples at ss_cold, 4.42 kohm at the nominal ss_cold |
| F3 | the stability row's margin rested on a bond loss that gold does not have | each bond's loss as skin effect, a three-section R-L ladder fitted to 25 um gold from 1 to 40 GHz within 1.25 % (cells/package.spice, wurx/bond.py with tests); the 8.4 GHz weak mode traced to the extraction's 1.16 pF from VDD to VSSRF and damped by half the tank capacitor returning through 21 ohm (cells/lna.spice, layout/core.py; docs/failures/package-bond-loss.md, lna-tank-return-undamped.md); bond sweep redone (docs/package.md) | met: mu 1.054 to 1.056 from 0.1 to 40 GHz at the four corners (the aim 1.05); 1.052 to 1.058 at the crossings (bench lnastab, development runs) |
| F4 | the package's gain loss is on the LNA's input side; the sensitivity stretch is missed | issue 17: the LNA's coils retuned for gain under the stability row (Lg 4.5, Ls 1.8, La 8, Lout 4.3 nH; less substrate capacitance at RFG tried and found to move the match, not the gain; docs/lna.md "Review F4", docs/failures/lna-f4-degeneration-stability.md), the spirals' Q given its track (met4 strapped under met5, docs/failures/spiral-q-track-resistance.md), the middle IF pair at L = 0.25 (+1.2 dB; more IF gain lengthened the -10 dBm off edge past 200 ns, docs/failures/ifamp-f4-strong-offedge.md); the slicer's auto-zero weighed on the model and not built (docs/model.md); row sensitivity, rows wake_sens_* and quiet_sens_* at the new levels | met: the model's sensitivity -66.9 / -66.6 / -66.2 / -65.8 dBm at tt / ss_cold / ss_hot / ff_hot (bench model, development runs of 2026-12-24; the clean-clone CI run's in docs/datasheet.md), toward -68 dBm not reached; mu at least 1.055 |
| F5 | no channel selectivity | the I/Q channel with its complex IF band-pass (later work, architecture) | open, later work |
| F6 | CI did not fit a small machine; its CPU line printed 0 | CI's CPU line read by `times` in CI's own shell and failing when unreadable (.ci/run); each RF run prints its cost (.option acct, rusage); the cost table in docs/convergence.md; KLU, the project's own rows on short benches from the enabled operating point (strong, burst), the trim bench's other temperatures at the code found | the CPU line is true (411 core-minutes in the CI run of 2a82215, 383 in the project's CI before it); the budget of 200 is not met and is out of reach with the specification's nine rx runs at the converged step, about 214 CPU-minutes alone (docs/convergence.md, "CI cost table"; pending ci-time) |
| F7 | the receiver's bench was not converged in its step | every RF transient at a 10 ps largest step, bench burst at 5 ps (issue 17), each shown within its tolerance of half its step at tt and ss_hot (make convergence); the exploration that chose it (docs/convergence.md, docs/failures/rf-transient-step.md, burst-sens-step.md); every rx-length figure and the model's agreement redone on it | conv, mixer, the model, strong and rx within their tolerances at 10 against 5 ps at tt and ss_hot; burst at 5 against 2.5 ps within 0.27 ns at issue 17's levels (docs/convergence.md, "Issue 17's chain"); the short benches within their reference at every corner ("Reference table") |
| issue 23 | an LO started after READY, or held with LOP high until READY, gave a false FLAG pulse | the datasheet's Pins table, row LOP, LON | documented; no circuit change |
