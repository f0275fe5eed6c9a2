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
| slicer | FLAG rises at DET - rest = Voff + 3 sigma (the miss case), falls under Voff - 3 sigma - h (the false-wake case) | Voff: THR - DET at the operating point; h: THR's fall with FLAG high at the least IF that holds it; sigma = 5.5 mV / 3 (docs/cmp.md, the rx_offset rows' value, not rerun at each corner) |
| noise at IFO | S(f) = g_mix^2 [S_lna(LO - f) + S_lna(LO + f)] \|G_if(f)\|^2 + S_own(f) | S_lna: .noise at the LNA output, LO static (front); G_if and S_own: AC and .noise of the IF back end from a 300 ohm a side source |
| DET noise | var(P) = (2 a^2 S1(f_IF) + 2 int S1^2 df) B_v, sigma_DET = (d step/dP) sqrt(var P), P = a^2/2 + sigma^2 | B_v = (pi/2) I_F / (pi U C_D), the followers' pole (I_F = 10 uA, C_D = 5.47 pF) |
| rates | miss = Q((m1 - T_rise)/s1); false = 1 - (1 - Q(u))^N + Q(u'), N = 2 B_v / 250 kb/s | |
| sensitivity | the lowest level from which both rates stay at most 1e-3 | 0.1 dB steps, -95 to -20 dBm |

Noise is an estimate from .noise, and says so: the mixer is clocked and
ngspice has no periodic noise analysis. The LNA's output noise (the P switch
held on) is carried to the IF on both sidebands by the mixer's measured
conversion gain; the IF stages' own noise is from their .noise with a
300 ohm source a side in place of the held switch; noise folded from the LO's
harmonics is left out (the LNA's tank is far down at 7.35 GHz). Each bit is
taken as one decision at its end for a miss and N independent samples for a
false wake (N = 2 B_v T_bit, about 100 to 200), with DET Gaussian about the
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
  THR with FLAG high);
- chain: the whole receiver as bench conv drives it (-70 dBm, code 8, LO
  running), 0.4 us: the transistors' conversion gain over 0.2 to 0.4 us.

Both transients start the LO with both switches on at the operating point,
so the IF starts balanced (docs/failures/conv-unsettled-window.md).

## Figures
