# Crossing corners

**Note (review D8).** The figures of this note were run on the two-stage IF chain, before the middle ifamp stage (docs/failures/sensitivity-stretch.md); they have not been rerun on the three-stage chain. The receiver's rows of the three-stage chain are in README.md (clean-clone CI run) and docs/model.md.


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
2026-12-22; the lna and mixer extracted, the other blocks schematic; the
limits are the rows' of signoff/wurx.toml, held here as at a locked corner.
Blocks and their shortest benches: iref (startup, supply), lna (lna,
lnastab, trim), mixer and iffilt (conv), ifamp, envdet and cmp (back), the
whole receiver in power-down (pdown).

## iref: startup and supply

| crossing | iref_err_pct (<= 2) | ready_us at 1.62 / 1.98 V (2 to 3) | flag_edges (0) | ready_ramp_us (2 to 3) | ready_dip_us (2 to 3) | slow ramp: VDD at READY |
|---|---|---|---|---|---|---|
| x_ss_cold_hv | 0.022 | 2.741 / 2.751 | 0 | 2.771 | 2.782 | 1.73 V |
| x_ff_hot_lv | 0.016 | 2.168 / 2.196 | 0 | 2.134 | 2.151 | 1.40 V |
| x_ss_rc_low | 0.018 | 2.083 / 2.102 | 0 | 2.093 | 2.105 | 1.60 V |
| x_ff_rc_high | 0.017 | 2.825 / 2.860 | 0 | 2.830 | 2.855 | 1.51 V |

All met. The last column is the reported slow-ramp figure (a 20 us supply
ramp with EN tied high): READY rises before VDD reaches 1.62 V at three of
the four crossings, the known limit listed in signoff/pending
(ready-slow-ramp, docs/iref.md).

## lna: lna, lnastab, trim (extracted lna)

| crossing | s11_db (<= -8) | nf_db (<= 6) | id_ma | mu_min (>= 1) |
|---|---|---|---|---|
| x_ss_cold_hv | -14.6 | 2.93 | 1.069 | 1.009 |
| x_ff_hot_lv | -15.0 | 3.01 | 2.118 | 1.018 |
| x_ss_rc_low | -16.0 | 2.76 | 1.794 | 1.018 |
| x_ff_rc_high | -14.4 | 3.30 | 1.373 | 1.008 |

Trim, 10 mismatch samples at each of 1.62, 1.8 and 1.98 V, 27 C:

| crossing | error after trim (<= 5 %) | reach down / up (>= 25 %) | signed untrimmed |
|---|---|---|---|
| x_ss_cold_hv | 2.18 % | 40.6 / 34.6 % | -17.4 to -3.9 % |
| x_ff_hot_lv | 3.30 % | 40.1 / 33.7 % | +14.1 to +32.9 % |
| x_ss_rc_low | 3.06 % | 40.5 / 34.5 % | +11.7 to +28.9 % |
| x_ff_rc_high | 2.31 % | 40.3 / 34.0 % | -15.2 to -0.5 % |

All met. The resistor's corner, not the MOS process, sets the sign of the
untrimmed error: ss with res low sits as high as ff_hot, ff with res high as
low as ss_cold (docs/lna.md).

## mixer and iffilt: conv; the whole receiver in power-down: pdown

| crossing | conv gain_db, pin to IF at 20 MHz (>= 30) | pdown idd_ua at 85 C (<= 1) |
|---|---|---|
| x_ss_cold_hv | 43.1 | 0.008 |
| x_ff_hot_lv | 48.0 | 0.107 |
| x_ss_rc_low | 49.2 | 0.006 |
| x_ff_rc_high | 46.0 | 0.146 |

All met (pdown runs at 85 C at each crossing, as its row asks).

## ifamp, envdet, cmp: back_ac, slicer, back

`back_ac` (IF gain of the two stages, Voff), `slicer` (trip, comparator
offset, hysteresis h) and `back` (the back end keyed as in rx, at 15 mV and
0.84 V peak differential at the iffilt input: about 3 dB under the -45 dBm
level, and the -10 dBm level), schematic:

| crossing | IF gain | Voff | trip | h | back 15 mV: edge / false edges | back 0.84 V: edge / false edges |
|---|---|---|---|---|---|---|
| x_ss_cold_hv | 26.0 dB | 14.4 mV | 14.8 mV | 3.8 mV | 68.0 ns / 0 | 142.7 ns / 0 |
| x_ff_hot_lv | 23.5 dB | 19.6 mV | 20.1 mV | 6.6 mV | 26.0 ns / **6** | 91.5 ns / 0 |
| x_ss_rc_low | 25.4 dB | 17.2 mV | 17.6 mV | 5.0 mV | 40.3 ns / 0 | 97.6 ns / 0 |
| x_ff_rc_high | 25.1 dB | 16.7 mV | 17.2 mV | 5.4 mV | 50.9 ns / 0 | 135.3 ns / 0 |

One miss: at x_ff_hot_lv a 15 mV burst sets FLAG, drops it on the next
40 MHz ripple trough and sets it again at each on edge (false_edges 6). The
ripple there exceeds h while the envelope is still rising through the
threshold (docs/failures/envdet-onedge-chatter.md). Not mended; listed in
signoff/pending (chatter-x-ff-hot-lv, with slicer-hysteresis, its cause),
since the mend (a second envelope pole, or a larger h with a larger Voff)
moves the sensitivity, which is review D8's work.

## Not run at the crossings

The whole receiver's transient (rx) and its mismatch, which take 7 to 10
minutes a corner: the blocks' benches above stand for it, as the
specification asks.
