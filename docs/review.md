# Design review table

The findings of the review of the plan (R1 to R7) and of its second round
(C1, C2), each with the test or run that answers it. Figures are schematic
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
| C1 | the ready timer could release FLAG after 3 us | the timer discharges a MIM cap through res_high_po from VDD to a fixed trip (docs/iref.md); own row `ready` (rx.ready_us at most 3 us, every corner) | fixed at the four locked corners (startup bench: 2.22 to 2.50 us); crossed process and supply (ss at 1.98 V: 3.5 to 3.7 us) still miss, listed in signoff/pending |
| C2 | the second IF stage did not limit at ss_hot | the two IF stages raised to about +13 dB each (26 dB small-signal at ss_hot, docs/ifamp.md), so the second stage limits at ss_hot at 15 mV differential input | gain raised; the rx row at ss_hot with the 3 sigma offset applied in each direction is not built yet, listed in signoff/pending |

The suggested fix of C1 (an RC charged to a fixed fraction of VDD) was tried
first; its spread over the kit's RC corners was larger than the window
(docs/failures/iref-ready-ratiometric.md), so the trip is fixed instead and
the supply's share of the delay is stated in docs/iref.md.
