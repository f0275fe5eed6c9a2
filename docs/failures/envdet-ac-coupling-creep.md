# envdet: the AC-coupled followers crept up through a long strong train

**Seen.** After the followers were AC-coupled (review F1,
envdet-if-offset-ripple.md), first as a plain high pass (Cc 3.6 pF, 200 kohm
to CMX, tau 0.75 us, sink 20 uA): bench `back` at vif = 0.84 V (about -10
dBm), ss_hot, met its three bursts (197.7 ns against 195.3 ns for the
DC-coupled detector), but a copy of the deck with ten bursts (outside the
repository, schematic, 2026-12-23) gave off edges of 190.4, 194.0, 197.7,
200.6 ... 204.6 ns, rising at every burst, while DET's rest between bursts
rose by 9.3 mV and the followers' gates sat 53 mV apart at rest. The
DC-coupled detector on the same deck settled at 195.7 ns (ss_hot) and 190.0
ns (ss_cold).

**Cause.** Two charges that Cc keeps from burst to burst:

- After each strong burst the IF outputs carry a DC tail (the limiting
  stage's input coupling left charged, about 650 mV at first, decaying over
  some 100 ns): 31.9 mV us a burst at IF phase 0, a mean of 52.9 mV over a
  300/300 ns period. A high pass cannot tell this from an offset: the gates'
  mean goes to that of the IF outputs, so at rest they sit apart by about the
  tail's mean, and DET's rest rises by U ln cosh(d/2U). Whatever the time
  constant, a long enough train at one IF phase ends there; at phase pi/2 the
  mean is -21.5 mV and the off edge got shorter, not longer. The
  specification's keying (300 ns on and off, six IF periods) repeats the
  phase at every burst, the worst case.
- DETA's step couples into the gates' common mode through Cgs a little more
  as it rises (followers on) than as it falls (followers off): about +0.5 mV a
  burst at ss_cold, which must leave through the coupling's resistor between
  bursts.

Tried, the same ten-burst copy (and a forty-burst one), schematic:

| coupling | what it did |
|---|---|
| 200 kohm, tau 0.75 us | tail integrated fast: 204.6 ns at burst 10, ss_hot |
| restore only while FLAG is low (PMOS switch on FLAG) | 199.6 ns at burst 10 and rising: FLAG rises 11 to 20 ns after the burst, and the first half period, integrated before it, charges Cc as much; with FLAG high at the operating point the gates float (a bench from the operating point gave Voff -235 mV in one sample) |
| gates tied to CMX while READY is low, then 2 Mohm (tau 7.4 us) | 194.5 ns at burst 10, 200.7 ns at burst 40 (ss_hot); 201.9 ns at burst 10 at ss_cold, where the Cgs common-mode charge piled up (+3.5 mV) |
| READY switch, then 0.6 Mohm (tau 2.2 us) | settled at 200.1 ns (ss_hot) and 200.2 to 201.0 ns (ss_cold) over 40 bursts |

**Fix.** The READY switch with 0.6 Mohm (the balance of the two charges), and
the detector's and the replica's sinks 1.2 x larger (24 and 12 uA, the
hysteresis leg with them, the same C/I): the off edge's ramp I/C is 1.2 x
faster. Bench `backtrain` (benches/backtrain.sp, forty bursts, signoff/notes),
vif = 0.84 V, schematic, 2026-12-23: worst off edge 186.5 ns (ss_cold) and
185.2 ns (ss_hot), settled by burst 20; no false edge (docs/envdet.md).
What stays (not met, signoff/pending envdet-train-gap): the rest of DET
depends on the train's history. After the forty bursts THR - DET at rest is
7.4 mV at ss_cold and 10.7 mV at ss_hot, against 14.5 and 19.6 mV before
the first (13.4 and 18.4 mV after the same train before F1); less h, that
leaves 3.5 and 4.7 mV for the slicer's offset, whose 3 sigma is 5.8 mV.
Feeding the replica from the followers' gates through a differential low
pass, so that THR takes up the same offset, halved the loss but let the
replica detect part of the 20 MHz (ripple over h 0.44 to 0.55 on the
nominal part at ff_hot); not kept. The tail is the IF chain's; a limiting
stage that left none would take the creep away (and shorten every off
edge).
