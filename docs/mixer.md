# mixer and iffilt: single-balanced passive mixer with held RC

Cells `cells/mixer.spice` and `cells/iffilt.spice`. All figures are schematic
simulations (ngspice, kit models, estimated wire loads), run 2026-12-22.

## Circuit

- mixer: Cc 1 pF (MIM, 65 ohm at 2.45 GHz) from RF (the LNA output) to the
  switch node RFM. RFM biased at vdd/7 (0.255 V at tt, 0.229 V at 1.62 V,
  0.280 V at 1.98 V) by a 300k/50k res_high_po divider (about 5 uA, 43 kohm on
  RFM) cut by a PMOS on ENB; in power-down RFM goes to VSS through the 50k.
  Switches 4/0.15 um NMOS gated by LOP and LON (0..vdd square, 2.45 GHz, from
  the bench through 50 ohm with 50 ps edges): Ron 230 ohm at tt (261 ss_cold,
  217 ff_hot) with the source near 0.25 V; gate about 4 fF plus overlap. ENI is
  a port only (the fixed port list); nothing inside uses it.
- iffilt: per side R = 4.0 kohm (res_high_po 0.35 x 3.05 um; 4.3k at ss_cold,
  3.6k at ff_hot) from the switch output to OUT, C = 100 fF (MIM) at OUT, plus
  the ifamp input (its 2.05 pF Cc in series with the pair's gate: about 0.2 pF).
  Each C is charged only while its switch is on and holds otherwise, so it
  settles to the average of its half cycle: for a tone of amplitude A near the
  LO the two sides hold +-(2/pi) A cos(w_IF t), a differential gain of 4/pi
  (+2.1 dB, review R4).

## Equations with numbers

- Held time constant: tau = 2 (R + Ron) C = 2 x 4.23k x 0.305 pF = 2.6 ns at
  tt (C = 100 fF + 200 fF stand-in + 5 fF wire); IF pole 1/(2 pi tau) = 62 MHz,
  loss at 20 MHz 10 log(1 + (2 pi 20M tau)^2) = 0.43 dB.
- Expected gain: 4/pi less that loss: +1.67 dB at tt (simulated +1.52 dB; the
  other 0.15 dB was not broken down: the 50 ps LO edges and the charge at RFM
  are the likely parts).
- Hold condition: R C = 1.3 ns against half an LO period of 0.204 ns.
- Load on the LNA tank: R + Ron + 1/(j w C) = 4.2 kohm - j 0.2 kohm at
  2.45 GHz through Cc, light against the tank's own Rp of 662 ohm and its 1 kohm
  damping leg; with the LO switching, the held IF voltage comes back at the RF
  node in phase and the load is lighter still (RF swing 1% higher than with
  the LO static, dev deck below).

## Simulated (dev deck build/dev/front/mixconv_dev.sp, schematic)

2.43 GHz tone into RF from a source like the LNA output (10 kohm Norton into
Lout 4.3 nH Q = 10, 0.9 pF and the 1k + 3 pF damping leg), 0.34 mV at RF;
LO 2.45 GHz square 0..vdd through 50 ohm with 50 ps edges; ifamp stand-in
200 fF per side; single-bin Fourier integrals over 60 to 160 ns (2 IF cycles,
243 RF cycles). Gain = IF differential amplitude at 20 MHz over the RF amplitude
at 2.43 GHz on RF.

| corner | mixer+filter gain | LO (2.45 GHz) at OUTP-OUTN | OUT common mode |
|---|---|---|---|
| tt | +1.52 dB (1.19; 4/pi = 1.27) | 5.7 mV | 0.220 V |
| ss_cold | +1.69 dB | 4.9 mV | 0.191 V |
| ss_hot | +1.47 dB | 5.1 mV | 0.190 V |
| ff_hot | +1.43 dB | 6.6 mV | 0.249 V |

Stand-in 100 / 200 / 300 fF at tt: +1.74 / +1.52 / +1.24 dB. The 4.9 GHz
product at OUTP-OUTN is below 0.1 uV (it is common mode). The 2.45 GHz term
is LO feedthrough through the switches' gate-drain overlap (antiphase on the
two sides, so differential), a fixed few mV that does not depend on the tone;
the ifamp's band limit near 80 MHz takes it down by about 30 per stage. Not
done: dummy switches to cancel it.

With the LNA in front (dev deck build/dev/front/chain_dev.sp, real iref, LO
clocked, -70 dBm at the pin): pin to OUT 23.6 dB and OUT to IF +1.55 dB at tt
(pin to IF 25.1 dB); 22.6 dB and +1.43 dB at ss_hot (24.0 dB).

## Not done

No layout, no mismatch, no large-signal (compression) run, no noise of the
clocked mixer (ngspice has no periodic noise; the LNA bench's .noise holds the
P switch on).
