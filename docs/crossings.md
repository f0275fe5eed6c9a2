# Crossing corners

The specification asks, before the corners count as closed, for each block's
shortest bench once, outside CI, at the crossings its ranges allow. The four
crossings are corners of signoff/crossings/wurx-crossings.toml, which
includes the receiver's configuration (every bench, row and cell, the lna and
mixer extracted) and adds:

| crossing | process | vdd | temp | res, cap | why |
|---|---|---|---|---|---|
| x_ss_cold_hv | ss | 1.98 V | -40 C | high | slow and cold at the high supply (ss_cold is at 1.62 V) |
| x_ff_hot_lv | ff | 1.62 V | 85 C | low | fast and hot at the low supply |
| x_ss_rc_low | ss | 1.8 V | 27 C | low | passives against transistors: slow MOS, low R and C |
| x_ff_rc_high | ff | 1.8 V | 27 C | high | passives against transistors: fast MOS, high R and C |

`make crossings` runs them (`signoff sim signoff/crossings/wurx-crossings.toml
BENCH --corner x_ss_cold_hv,x_ff_hot_lv,x_ss_rc_low,x_ff_rc_high`, one run
folder a bench under build/crossings/BENCH). Figures below: those runs of
2026-12-23 on the chain of review E (package in the top, the IF's
fast-settle path, the slicer's notch; `make crossings J=3`, with the new
benches ready and settle); the lna and mixer extracted, the other blocks schematic; the
limits are the rows' of signoff/wurx.toml, held here as at a locked corner.
Blocks and their shortest benches: iref (startup, supply), lna (lna,
lnastab, trim), mixer and iffilt (conv), ifamp, envdet and cmp (back), the
whole receiver in power-down (pdown).

## iref: startup, ready, supply; the IF's settling: settle

| crossing | iref_err_pct (<= 2) | READY at 1.62 / 1.98 V, us (2 to 3) | READY over 30 timer samples, us | if_settle_pct (<= 2), node | supply: flag_edges (0) | READY after ramp / dip, us (2 to 3) | slow ramp: VDD at READY |
|---|---|---|---|---|---|---|---|
| x_ss_cold_hv | 0.039 | 2.723 / 2.734 | 2.703 to 2.769 | 0.567, first stage's gates | 0 | 2.759 / 2.771 | 1.73 V |
| x_ff_hot_lv | 0.015 | 2.154 / 2.182 | 2.122 to 2.187 | 0.157, filter outputs | 0 (2 before the fix below) | 2.127 / 2.143 | 1.40 V |
| x_ss_rc_low | 0.016 | 2.070 / 2.089 | 2.052 to 2.108 | 0.112, filter outputs | 0 (2 before) | 2.087 / 2.099 | 1.60 V |
| x_ff_rc_high | 0.019 | 2.806 / 2.842 | 2.788 to 2.865 | 0.152, middle stage's gates | 0 (2 before) | 2.818 / 2.842 | 1.50 V |

Met, with one mend: the supply dip (1.0 V for 1 us, 0.1 us edges) made FLAG
pulse once at three crossings, the slicer's notch holding DET back while
THR followed VDD down; the notch's shunt legs now return to VDD
(docs/failures/envdet-notch-supply-lag.md), and bench supply was rerun
after it at x_ss_rc_low, x_ff_hot_lv and x_ff_rc_high and at the four
locked corners (`signoff sim signoff/crossings/wurx-crossings.toml supply`,
2026-12-23): no FLAG edge. READY's window of review E6 (2.0 to 2.7 us) is
not held at x_ss_cold_hv and x_ff_rc_high (pending ready-window-2p7); the
slow ramp's READY under 1.62 V is pending ready-slow-ramp (docs/iref.md).

## lna: lna, lnastab, trim (extracted lna, package in place)

| crossing | s11_db (<= -8) | nf_db (<= 6) | id_ma | mu_min, 0.1 to 40 GHz (>= 1) |
|---|---|---|---|---|
| x_ss_cold_hv | -19.4 | 3.73 | 1.061 | 1.007 |
| x_ff_hot_lv | -11.9 | 3.78 | 2.073 | 1.007 |
| x_ss_rc_low | -12.1 | 3.52 | 1.771 | 1.009 |
| x_ff_rc_high | -17.6 | 4.11 | 1.346 | 1.003 |

Since review F3 (the bonds' skin-effect loss, the tank's return damped;
`signoff sim signoff/crossings/wurx-crossings.toml lna` and `lnastab`,
2026-12-23, extracted lna as redrawn): S11 -19.3 / -11.9 / -12.3 / -17.4 dB,
NF 3.73 / 3.64 / 3.39 / 4.12 dB, id 1.062 / 2.076 / 1.774 / 1.348 mA, mu_min
1.055 / 1.056 / 1.058 / 1.052 at 30 GHz (x_ss_cold_hv / x_ff_hot_lv /
x_ss_rc_low / x_ff_rc_high): met. The table above is issue 11's, before
the bonds' loss was revised (docs/failures/package-bond-loss.md); conv at
the crossings was not rerun; trim was rerun for issue 17 (below).

Trim, 10 mismatch samples at each of 1.62, 1.8 and 1.98 V, 27 C
(`signoff sim signoff/crossings/wurx-crossings.toml trim --corner ...
-j 2`, the lna extracted, iref schematic; summaries a crossing by `python3
-m wurx.trimlot` over its 30 parts). Before: XMO5 168 um, 2026-12-24, the
four crossings; after: XMO5 176 um (issue 17, docs/lna.md), 2026-12-24,
x_ss_rc_low and x_ff_rc_high. The trim runs at 27 C, so x_ss_cold_hv and
x_ff_hot_lv are the ss_cold and ff_hot models at the same three supplies
and seeds: before, their figures equal the rows' ss_cold and ff_hot sample
for sample (docs/lna.md), and they were not rerun after; their after
figures are the rows' ss_cold and ff_hot.

| crossing | run | error after trim (<= 5 %) | reach down / up (>= 25 %) | signed untrimmed, mean (least to greatest) | margin down / up |
|---|---|---|---|---|---|
| x_ss_cold_hv | before | 2.18 % | 40.18 / 33.81 % | -13.36 % (-20.92 to -5.59) | 46.4 / 8.6 points |
| x_ff_hot_lv | before | 2.91 % | 39.73 / 33.19 % | +18.17 % (+7.83 to +29.18) | 17.4 / 41.4 points |
| x_ss_rc_low | before | 2.87 % | 39.97 / 33.65 % | +16.26 % (+6.51 to +26.29) | 19.4 / 41.0 points |
| x_ss_rc_low | after | 2.87 % | 39.93 / 33.62 % | +21.56 % (+11.37 to +32.00) | 16.0 / 45.1 points |
| x_ff_rc_high | before | 2.13 % | 40.03 / 33.50 % | -11.67 % (-19.65 to -3.17) | 43.6 / 10.0 points |
| x_ff_rc_high | after | 2.14 % | 39.98 / 33.45 % | -7.66 % (-16.01 to +1.19) | 39.1 / 15.3 points |

Met. The table of 2026-12-23 (issue 16) gave the bench's untrimmed_pct, a
magnitude, under "signed untrimmed" (+5.4 to +26.3 %, all positive), which
pending row trim-centring-package read as a spread above the target; the
signed figure of the same bench is negative at x_ss_cold_hv and
x_ff_rc_high (above), so the spread is two-sided at the crossings as in the
lots (docs/failures/trim-centring-package.md). The crossings' tails lie
inside the lots' (-23.88 and +34.79 % before, -20.35 and +40.72 % after),
which set the centring.

## mixer and iffilt: conv; the whole receiver in power-down: pdown

| crossing | conv gain_db, pin to IF at 20 MHz (>= 30) | pdown idd_ua at 85 C (<= 1) |
|---|---|---|
| x_ss_cold_hv | 59.3 | 0.008 |
| x_ff_hot_lv | 58.1 | 0.107 |
| x_ss_rc_low | 61.1 | 0.007 |
| x_ff_rc_high | 57.8 | 0.147 |

Met. conv ran with its LO on the board's ground, before the LO's reference
moved to the die's VSS (docs/failures/rx-lo-board-reference.md; at tt the
move changed conv by -0.14 dB).

## ifamp, envdet, cmp: back_ac, slicer, back

`back_ac` (gain of the three IF stages, Voff), `slicer` (trip, comparator
offset, hysteresis h) and `back` (the back end keyed as in rx, at 15 mV and
0.84 V peak differential at the iffilt input), schematic, before the
notch's legs moved to VDD (the same notch for the signal):

| crossing | IF gain | Voff | trip | h | back 15 mV: edge / false edges | back 0.84 V: edge / false edges |
|---|---|---|---|---|---|---|
| x_ss_cold_hv | 41.4 dB | 14.4 mV | 14.8 mV | 3.8 mV | 155.6 ns / 0 | 188.7 ns / 0 |
| x_ff_hot_lv | 37.4 dB | 19.6 mV | 20.1 mV | 6.6 mV | 90.4 ns / 0 | 122.3 ns / 0 |
| x_ss_rc_low | 40.7 dB | 17.2 mV | 17.6 mV | 5.0 mV | 101.4 ns / 0 | 126.3 ns / 0 |
| x_ff_rc_high | 39.7 dB | 16.7 mV | 17.2 mV | 5.4 mV | 148.0 ns / 0 | 187.6 ns / 0 |

Met. The miss of the two-stage chain at x_ff_hot_lv (false_edges 6 at
15 mV, docs/failures/envdet-onedge-chatter.md) is gone with the notch: the
40 MHz ripple at the comparator's input is under h (docs/envdet.md).

## Not run at the crossings

The whole receiver's transient (rx, rx_offset) and its mismatch: the
blocks' benches above stand for it, as the specification asks. The model
bench.
