# The receiver's model (wurx/model.py) and its bench (model)

The model predicts the conversion gain against level and the miss and
false-wake rates against level at 250 kb/s, from parameters that block
simulations give at the same corner. Its equations are in wurx/model.py, one
short function a stage with its formula; the bench that makes the
parameters, runs the model and one transistor run of the chain is
wurx/modelbench.py (bench `model` of signoff/wurx.toml, rows model_gain,
sensitivity, and the IF stages' gain rows).

## Chain and equations

    pin --LNA--> RF node --mixer (4/pi hold)--> IF --ifamp x3 (tanh)--> IFO
        --squaring detector--> DET --slicer (Voff, h, 3 sigma)--> FLAG

| stage | equation | parameter, from |
|---|---|---|
| pin | A_pin = 2 sqrt(2 R P) \|v_pin/EMF\| | the match at 2.43 GHz (front, AC) |
| LNA | A_RF = g_lna A_pin; trimmed: g_lna ((1 - \|eps\|)/(I_8/I_target))^alpha | g_lna at code 8, alpha from codes 7 and 9 (front, AC and op); eps from the tester's search (wurx.trim) on the operating points of codes 0 to 15 at 27 C |
| mixer | A_IF = g_mix A_RF, about (4/pi) less switch and filter loss | front of the IF back end (mixer block run, transient, single-bin Fourier) |
| IF stage k | A_out = a_sat tanh(g A_in / a_sat) | g: AC at 20 MHz, each stage loaded by the next; a_sat: fit to ten transient amplitudes (if block run) |
| detector | step = eta U ln I0(a/U), a = A_IFO/2 a side | U, eta: fit to the same transients (DET's mean against IFO's amplitude) |
| slicer | FLAG rises at DET - rest = Voff + 3 sigma (the miss case), falls under Voff - 3 sigma - h (the false-wake case) | Voff: THR - DET at the operating point; h: THR's fall with FLAG high at the least IF that holds it; sigma = 2.11 mV, the largest of bench slicer's 30-sample runs at the four corners (1.93 to 2.11 mV, docs/cmp.md), the rx_offset rows' 3 sigma is +-6.4 mV; one value for every corner, not rerun in each model run |
| noise at IFO | S(f) = g_mix^2 [S_lna(LO - f) + S_lna(LO + f)] \|G_if(f)\|^2 + S_own(f) | S_lna: .noise at the LNA output, LO static (front); G_if and S_own: AC and .noise of the IF back end from a 300 ohm a side source |
| DET noise | var(P) = (2 a^2 S1(f_IF) + 2 int S1^2 df) B_v, sigma_DET = (d step/dP) sqrt(var P), P = a^2/2 + sigma^2 | B_v = int \|Z(f)/Z(0)\|^2 df, Z: DET, the comparator's input, over an AC current into the followers' node DETA (if block run): the envelope pole and the 40 MHz notch after it (docs/envdet.md); 7.0 to 11.1 MHz over the corners, against 19 to 26 MHz for the followers' pole alone before the notch ((pi/2) 2 I_F/(2 pi U C_D)) |
| rates | FLAG a two-state chain over the bit's N = 2 B_v / 250 kb/s samples, rising at a sample over T while low (p_up = Q((T - m)/s)), falling under T - h while high (p_down = Q((m - T + h)/s)): miss = FLAG low at an on bit's end = pi + (1 - pi) lambda^N, pi = p_down/(p_up + p_down), lambda = 1 - p_up - p_down, T = T_rise; false = 1 - (1 - p_up)^N (1 - (1 - p_down)^N) at rest, T = T_fall | mended from bench noise's counts (below; docs/failures/model-rates-one-decision.md): the first law took one decision at the bit's end |
| sensitivity | the lowest level from which both rates stay at most 1e-3 | 0.1 dB steps, -95 to -20 dBm |

Noise is an estimate from .noise, and says so: the mixer is clocked and
ngspice has no periodic noise analysis. The LNA's output noise (the P switch
held on) is carried to the IF on both sidebands by the mixer's measured
conversion gain; the IF stages' own noise is from their .noise with a
300 ohm source a side in place of the held switch; noise folded from the LO's
harmonics is left out (the LNA's tank is far down at 7.35 GHz). Each bit is
taken as one decision at its end for a miss and N independent samples for a
false wake (N = 2 B_v T_bit, about 56 to 88 with the notch), with DET Gaussian about the
mean of the low-passed square: at the sensitivity the noise at IFO is a few
mV against tens of mV of tone, so the rates fall from 1 to 1e-12 within
about 1 dB, and the sensitivity is where the tone's step clears the 3-sigma
threshold.

## Block runs (bench model, one corner)

Four ngspice runs in turn, each including $SIGNOFF_HEADER and
$SIGNOFF_NETLIST (lna and mixer extracted) and the top cells/wurx.spice;
nothing is cached or taken from another bench:

- front: the whole receiver, LO static (LOP high, LON low, through 50 ohm),
  50 ohm source: trim readings of codes 0 to 15 at 27 C (operating points,
  the code echoed from the pins as in bench trim), AC at 2.43 GHz for codes
  7, 9 and 8 at the corner's temperature, .noise at the LNA output from
  1.45 to 3.45 GHz (401 points; a zero-load probe copies the node, since
  .noise takes no net inside a subcircuit);
- mixer: the mixer alone fed at its RF pin by a 1 mV, 2.43 GHz tone from a
  50 ohm source, LO running, loaded by iffilt, the IF chain and cmp
  (benches/back_core.inc), 0.4 us: IF at the filter over RF at the pin,
  window 0.2 to 0.4 us;
- if: the IF back end (benches/back_core.inc, 300 ohm a side): operating
  point (DET, THR), AC of each stage at 20 MHz and of the chain from
  0.1 MHz to 1 GHz, .noise at IFO, and a 0.5 us transient for each of ten
  amplitudes from 0.2 to 200 mV (the stages' limits, the detector's law,
  THR with FLAG high), and an AC current into the followers' node DETA with
  the IF source silent: DET's response, whose noise bandwidth is B_v;
- chain: the whole receiver as bench conv drives it (-70 dBm, code 8, LO
  running), 0.4 us: the transistors' conversion gain over 0.2 to 0.4 us.

Both transients start the LO with both switches on at the operating point,
so the IF starts balanced (docs/failures/conv-unsettled-window.md).

## Figures

The model's figures at each corner, from the clean-clone CI run (bench
`model`, lna and mixer extracted, other blocks schematic; the model's own
numbers are model figures, chain_gain_db is the transistors'):

`.ci/run` on a clean clone of commit 5f9619f (and again of 8fd971d, the same values), 2026-12-22, empty HOME
(`signoff run signoff/wurx.toml`, SIGNOFF PASS):

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| conversion gain, model, -70 dBm (gain_db) | 64.96 dB | 62.58 | 64.11 | 64.35 |
| conversion gain, transistors, same corner (chain_gain_db) | 65.88 dB | 63.20 | 64.67 | 65.10 |
| model minus transistors, magnitude (gain_err_db, row model_gain, at most 1.5 dB) | 0.92 dB | 0.62 | 0.56 | 0.76 |
| LNA, pin to RF node, code 8 (lna_gain_db) | 23.22 dB | 20.88 | 21.29 | 22.89 |
| mixer and filter (mixer_gain_db) | 1.56 dB | 1.73 | 1.53 | 1.45 |
| IF stages first / middle / limiting (rows if1_gain, ifm_gain, if2_gain, at least 10 dB) | 15.03 / 13.76 / 11.55 dB | 14.99 / 13.50 / 11.63 | 15.29 / 13.92 / 12.18 | 14.95 / 13.90 / 11.26 |
| limited differential swing, limiting stage (if2_limit_mv) | 706 mV | 561 | 841 | 845 |
| detector U / eta (det_u_mv, det_eta) | 42.0 mV / 0.760 | 35.4 / 0.755 | 47.2 / 0.749 | 49.3 / 0.764 |
| Voff / h (voff_mv, hyst_mv) | 16.96 / 5.30 mV | 14.24 / 3.90 | 19.44 / 5.98 | 19.67 / 6.73 |
| noise at IFO, rms differential (noise_ifo_mv, estimate) | 13.6 mV | 9.5 | 14.1 | 15.6 |
| trimmed bias residual (trim_eps_pct) | +1.65 % | +1.74 | +1.74 | -0.90 |
| sensitivity, miss and false wake 1e-3 (row sensitivity, stretch, at most -65 dBm) | -68.4 dBm | -67.4 | -66.9 | -66.9 |

The model is 0.56 to 0.92 dB under the transistors at every corner; the
mixer block run, fed from 50 ohm instead of the LNA's tank, reads lower than
bench mixer with the LNA in front (+1.81 to +2.19 dB in signoff/mixer.toml of
the same CI run), which is most of it.

### With the 40 MHz notch (review E4), development runs

`signoff sim signoff/wurx.toml model --corner tt,ss_cold,ss_hot,ff_hot -j 2`,
2026-12-23, on the design with envdet's twin-T notch (docs/envdet.md), lna
and mixer extracted, the other blocks schematic; not a CI run. Only the
detector changed: the gains, Voff, h and noise at IFO are those of the table
above within their last printed digit; the DET noise bandwidth is now measured
(det_bv_mhz):

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| DET noise bandwidth B_v (det_bv_mhz) | 8.86 MHz | 7.14 | 7.02 | 11.05 |
| model against transistors (gain_err_db) | 0.92 dB | 0.62 | 0.57 | 0.76 |
| sensitivity (row sensitivity, model) | -69.0 dBm | -68.3 | -67.6 | -67.3 |

The narrower B_v lowers DET's noise by sqrt(21.8/8.9) = 1.6 at tt, and the
sensitivity moves by 0.4 (ff_hot) to 0.9 dB (ss_cold). The rows wake_sens_C and quiet_sens_C
(signoff/wurx.toml) run rx_offset at these levels plus 1 dB.

### Issue 17: the sensitivity won back (review F4), development runs

`signoff sim signoff/wurx.toml model --corner tt,ss_cold,ss_hot,ff_hot
--samples 0 -j 4 --out build/runs/f/model`, 2026-12-24, lna and mixer
extracted, the other blocks schematic; the chain of issue 17 (review F4's
LNA coils Lg 4.5, Ls 1.8, La 8, Lout 4.3 nH on strapped spirals,
docs/lna.md; the trim unit at 10.5 uA, docs/lna.md "Trim"; the middle IF
pair at L = 0.25, docs/ifamp.md). Model figures but chain_gain_db (the
transistors'):

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| LNA, pin to RF node, code 8 (lna_gain_db) | 20.51 dB | 18.10 | 18.44 | 22.28 |
| mixer and filter (mixer_gain_db) | 1.48 dB | 1.61 | 1.42 | 1.35 |
| IF stages first / middle / limiting | 14.80 / 14.80 / 11.48 dB | 14.74 / 14.55 / 11.54 | 15.03 / 15.13 / 12.09 | 14.73 / 14.90 / 11.18 |
| conversion gain, model / transistors, -70 dBm | 62.97 / 63.62 dB | 60.45 / 60.93 | 62.05 / 62.43 | 64.38 / 65.01 |
| gain_err_db (row model_gain, at most 1.5 dB) | 0.65 | 0.49 | 0.38 | 0.63 |
| noise at IFO, rms differential (estimate) | 11.8 mV | 9.0 | 13.3 | 13.6 |
| Voff / h | 17.19 / 5.34 mV | 14.45 / 4.02 | 19.63 / 6.02 | 19.94 / 6.68 |
| sensitivity (row sensitivity, stretch, at most -65 dBm) | -66.9 dBm | -66.6 | -66.2 | -65.8 |

Against issue 16's chain (-64.6 / -63.9 / -63.2 / -64.1 dBm): +2.3 to
+3.0 dB at tt, ss_cold and ss_hot, +1.7 dB at ff_hot. Of it, the LNA's
retune about +2 dB of gain (its coils alone: -66.1 / -65.8 / -65.3 /
-64.9 dBm, docs/lna.md), the spirals' strapped track -0.3 dB, the IF's
middle pair +1.2 dB. More IF gain gave the model -69.9 to -69.0 dBm but
pushed the -10 dBm off edge past its 200 ns at ss_hot
(docs/failures/ifamp-f4-strong-offedge.md): gain ahead of the limiter is
paid in the strong tone's recovery. The lever that does not pay it is the
slicer's threshold (review F4's second step): the comparator's offset
(3 sigma = 6.3 mV of the 21 to 26 mV rise threshold) auto-zeroed while
READY is low; on the saved block parameters of issue 16's chain a quarter of
the offset sigma and Voff 5 mV lower moved the model by 3.1 dB at tt and
2.6 dB at ss_hot (wurx.model on the bench's model_blocks.json, a scratch
script, 2026-12-24). Not built in issue 17.

## Counted with noise on the transistors (bench noise, review E5)

ngspice's transient is noiseless, so bench `noise` (wurx/noisebench.py,
`make noiserates`, a command bench of signoff/notes/wurx-notes.toml) puts
the model's noise into the IF back end's transistors (iref, iffilt from
300 ohm a side, the three IF stages, envdet, cmp; no LO, steps of at most
2 ns) as a seeded record: numpy's Gaussian generator, one seed a segment,
shaped by FFT to the model's input-referred density at the filter output
(the front end's .noise carried by the mixer's gain, the back end's own
.noise referred to its input) inside the band where the chain's gain is
within 20 dB of its peak, and scaled so that IFO gets the model's whole
noise power; a piecewise-linear file source plays it. The tone (20 MHz at
the filter output, the model's amplitude for the level, trimmed part) is
keyed on and off in turn at 250 kb/s; a DC source at the comparator's THR
input moves the threshold as rx_offset does. Each record is 2000 bits (1000
on, 1000 off) in eight runs of 250 bits, each enabled and settled first. A
miss is FLAG low 5 ns before an on bit's end; a false wake is FLAG high
anywhere from 0.5 us into an off bit to its end. The model's rates beside
the counts are for the same threshold and the same watched span.

First run, on the chain as signed off before review E (no package, no
notch, no fast settling), tt, the threshold 10.75 mV under its rest offset
(picked where the first model put a countable false-wake rate), 2026-12-23
(`signoff sim signoff/notes/wurx-notes.toml noise --corner tt`, the model's
block runs with lna and mixer extracted, the back end schematic):

| level | first model: miss / false | counted: miss / false | mended model: miss / false |
|---|---|---|---|
| -76.1 dBm | 0.292 / 0.043 | 0 of 1000 / 0 of 1000 | 6.5e-4 / 0 |
| -74.3 dBm | 0.028 / 0.043 | 0 of 1000 / 0 of 1000 | 1.0e-5 / 0 |

The first model disagreed with the transistors by orders of magnitude: it
took a miss as one decision at the bit's end, where the comparator rises at
the first of some 150 samples over its threshold and then holds through
its hysteresis, and it counted a FLAG left high by the bit before as one
sample, where it stays high only if DET never falls under T - h. The model
was mended to a two-state chain (table above, docs/failures/
model-rates-one-decision.md); on the same block runs the mended model
agrees with the counts. The false-wake rate cannot be counted on this
design at any threshold FLAG falls back from: to make it about 1e-2 a bit
the threshold must sit within about 3.5 sigma of DET's noise (some 1 mV)
over rest, under the hysteresis h (4 to 7 mV), and FLAG, once set, would
never fall. So the counts check the miss rate, where the bench picks its
levels now (the model's miss case: the threshold raised by 3 sigma of the
slicer's offset, the levels where the mended model gives about 0.3 and
0.03), and the false-wake rate only as zero against the model's zero.

On the final chain (issue 17, the tree of 56d9dd1, the clean-clone CI
run's: review F4's LNA and IF pair, package, notch, fast settling), tt,
`make noiserates NJ=2` (`signoff sim signoff/notes/wurx-notes.toml noise
--corner tt`, NOISE_JOBS 2, 2026-12-24, lna and mixer extracted in the
model's block runs, the back end schematic): the threshold 6.33 mV over
Voff (the slicer's 3 sigma against the part), the record's rms at the drive
188.5 uV, the drive's gain to the filter output 0.975 (taken enabled), two
records of 2000 bits (1000 on, 1000 off) in eight segments each:

| level | model: miss / false | counted: miss / false |
|---|---|---|
| -67.60 dBm | 0.267 / 0 | 194 of 1000 (0.194) / 0 of 1000 |
| -67.32 dBm | 0.0254 / 0 | 6 of 1000 (0.006) / 0 of 1000 |

The counts are under the model's rates at both levels, by 1.4 and 4.2
times, each beyond the counts' own spread (binomial sigma 12.5 and 2.4
bits): the model is pessimistic. In level the two agree closely: the
model's miss rate falls tenfold in the 0.28 dB between the levels, and it
reads 0.194 about 0.04 dB above -67.60 dBm and 0.006 about 0.17 dB above
-67.32 dBm (its curve between the levels, log-linear, extrapolated for the
second), so the model's sensitivity is on the safe side by 0.04 to 0.17 dB
at tt. The counted fall is
steeper than the model's (32 times against 10.5 over the same 0.28 dB): the
model's DET is Gaussian with its variance from the low-passed square, where
the transistors' detector and slicer see a little less of the tails. The
model is not mended for it: its sensitivity, the only figure a row reads,
moves by less than its 0.1 dB step. The false wakes are 0 against the
model's 0, as on the chain before (the false-wake rate cannot be counted on
this design, above). Not counted: the other corners (about 85 minutes of
the machine a corner).

## What sets the sensitivity now

Before the middle IF stage (review D8) the slicer threshold set it: on the
two-stage chain the model's rates fell from 1 to 1e-12 within 1 dB near
-54 dBm, with a few mV of noise at IFO against a tone of tens of mV
(development runs of bench model, recorded with the attempts in
docs/failures/sensitivity-stretch.md; that design is no longer in the tree). With the middle stage the chain has about
15 dB more gain ahead of the detector, and the noise at IFO grows with it
(9.5 to 15.6 mV rms differential): at tt at -68 dBm the model's step is
34 mV against a rise threshold of 22.5 mV (Voff + 3 sigma), 3.5 sigma of
DET's noise (3.3 mV) above it. Noise and threshold now share the limit, so a
smaller threshold alone would gain less than it would have before.

Since the package (issues 11 to 17) the threshold sets it again: the
package's input loss lowered the noise at IFO with the gain (9.6 mV at tt on
issue 16's chain against 13.6 mV before), and on issue 16's saved block
parameters +3 dB of LNA gain moved the model by 3.0 dB at tt and at ss_hot,
with or without the LNA's noise scaled with it (the scratch what-if of the
section above). So the chain's gain ahead of the detector and the slicer's
threshold are the levers; the strong tone's recovery limits the first
(docs/failures/ifamp-f4-strong-offedge.md).

## The transistors at the model's threshold

`rx_offset` (the receiver with the slicer's 3-sigma offset, +5.5 mV at THR,
the model's miss case) at the model's level, `signoff sim signoff/wurx.toml
rx_offset --corner C --at pin_dbm=P --at vos=0.0055 --samples 0`,
2026-12-22, lna and mixer extracted, other blocks schematic (the design of
the CI run above): tt at -68.0 dBm, worst edge 41.9 ns, no false edge, DET's
step 40.9 mV, its lowest trough 19.2 mV above THR; ss_hot at -66.6 dBm,
44.8 ns, no false edge, step 38.3 mV, trough 16.8 mV. FLAG follows every
edge. The transistors' step is 5 to 7 mV above the model's mean there (the
model's gain is 0.5 to 0.9 dB under the transistors', and its detector law is
a two-parameter fit), so the model's sensitivity is on the safe side by
about 1 dB. ngspice's devices are silent in transient, so this run shows the
threshold, not the noise.

## Fault

tests/faults/if_load_halved.patch (a deliberate test bug applied to a copy):
the limiting stage's load resistors at half their length. In the CI run
above ([[fault]] if_load_halved, row if2_gain alone) the model's figure of
that stage fell to 7.59 dB (tt), 7.52 (ss_cold), 8.25 (ss_hot) and 7.45 dB
(ff_hot), under the plan's +10 dB a stage at every corner: caught. The same
runs moved the model's sensitivity to -64.6 (tt) and -63.3 to -63.4 dBm
(the other corners), past the stretch line; the gain agreement stayed
within 0.55 to 0.90 dB (the model sees the fault in its block run as the
chain does). The transistor rows at -45 and -10 dBm were not run under the
fault.

## Not done

- Noise of the clocked mixer (no periodic noise in ngspice); folding from
  the LO's harmonics.
- The ripple at DET: the notch holds it under h at the comparator's input
  (docs/envdet.md), but the rates count Gaussian noise only, not the
  residual ripple's troughs.
- The slicer's offset sigma is the design value of docs/cmp.md, not rerun
  at each corner.
- Mismatch of the blocks' gains: the model runs the nominal part at each
  corner, trimmed, with the 3-sigma slicer offset.
