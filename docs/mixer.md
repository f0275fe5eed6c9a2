# mixer and iffilt: single-balanced passive mixer with held RC

Cells `cells/mixer.spice` (drawn: layout/core.py, docs/layout.md) and
`cells/iffilt.spice`. Figures are ngspice runs of 2026-12-22 on bench `mixer`
(benches/mixer.sp) with the mixer extracted and its neighbours as schematics;
hand figures are marked as such.

## Circuit

- mixer: Cc 1 pF (MIM, 65 ohm at 2.45 GHz) from RF (the LNA output) to the
  switch node RFM. RFM biased at vdd/7 (0.255 V at tt, 0.229 V at 1.62 V,
  0.280 V at 1.98 V) by a 300k/50k res_high_po divider (about 5 uA, 43 kohm on
  RFM) cut by a PMOS on ENB; in power-down RFM goes to VSS through the 50k.
  Switches 4/0.15 um NMOS gated by LOP and LON (0..vdd square, 2.45 GHz, from
  the bench through 50 ohm with 50 ps edges): Ron 230 ohm at tt (261 ss_cold,
  217 ff_hot) with the source near 0.25 V; gate about 4 fF plus overlap. ENI is
  a port only (the fixed port list); nothing inside uses it.
- Fast-settle copy (review E3), port READY: while READY (iref's timer) is
  low, MFM (NMOS 1/0.15, gate RDB = not READY, from a local inverter) joins
  RFM to the tap FM of a copy of the divider at a fifth of its impedance:
  SFE (PMOS 8/0.35, gate ENB) - R1F (two 30.05 um segments, the main R1's own
  segment) - FM - R2F (9.31 um) - VSS, 8.7 kohm on FM. RFM's own 43 kohm
  holds the IF chain's coupling caps (about 9 pF on RFM) and with the first
  stage's RB a slow mode; with the copy (and the ifamps' RB bypass,
  docs/ifamp.md) RFM settles in well under a microsecond and sits at its
  final when READY opens MFM. The copy stays biased while enabled (23 uA,
  41 uW at 1.8 V): cutting its top at READY too raced MFM's opening and pulled
  RFM by 10 mV (docs/failures/if-settle-switch-body.md). No current flows in
  MFM once settled, so only SFE's Ron is in the copy's ratio; R2F's length
  sets the ratio to the drawn main divider's (its ten R1 segments give it
  0.8 % less than the schematic's single resistor). FM against RFM at 20 us
  (bench settle, extracted mixer, R2F 9.38 um): +0.61 % tt, +0.75 % ss_cold,
  +0.46 % ss_hot, +0.49 % ff_hot; R2F then went to 9.31 um (-0.7 %).
  Drawn in layout/core.py (fast_copy): the PMOS in SB's nwell, the NMOS and a
  substrate tie to their right, the three resistor strips above SFE; READY
  labelled on met3.
- iffilt: per side R = 1.0 kohm (res_high_po 0.35 x 0.76 um) from the switch
  output to OUT, C = 100 fF (MIM) at OUT, plus the ifamp input (its 4 pF Cc in
  series with the pair's gate, and its 100 kohm bias resistor behind Cc). The
  first cut's 4 kohm lost 1.7 dB into that resistor
  (docs/failures/mixer-ifamp-input-load.md).
  Each C is charged only while its switch is on and holds otherwise, so it
  settles to the average of its half cycle: for a tone of amplitude A near the
  LO the two sides hold +-(2/pi) A cos(w_IF t), a differential gain of 4/pi
  (+2.1 dB, review R4).

## Equations with numbers (hand figures, tt)

- Held time constant: tau = 2 (R + Ron) C = 2 x 1.23k x 0.3 pF = 0.74 ns
  (C = 100 fF + the ifamp gate through Cc + wire); IF pole near 215 MHz,
  under 0.04 dB at 20 MHz.
- Hold condition: R C = 0.3 ns against half an LO period of 0.204 ns.
- Held source impedance 2 (R + Ron) = 2.5 kohm against the first ifamp's
  100 kohm bias resistor behind its 4 pF Cc (docs/ifamp.md): a divider of
  0.2 dB.
- Expected gain: 4/pi (+2.1 dB) less the divider: about +1.9 dB.

## Simulated (bench `mixer`, extracted mixer)

The lna with its coils and iref in front (a -70 dBm 2.43 GHz tone at the pin
through 50 ohm), iffilt and both ifamp stages behind, all schematics; LO
2.45 GHz square 0..vdd through 50 ohm with 50 ps edges; single-bin Fourier
integrals over 1.0 to 1.2 us (4 IF cycles, 486 RF cycles). Gain = IF
differential amplitude at 20 MHz at the filter outputs over the RF amplitude
at 2.43 GHz on the mixer's RF pin. `signoff sim` with signoff/wurx.toml plus
the mixer bench (the same bench and row as signoff/mixer.toml):

| corner | mixer + filter gain (row mixer_gain, at least +1 dB) |
|---|---|
| tt | +1.73 dB |
| ss_cold | +1.62 dB |
| ss_hot | +1.46 dB |
| ff_hot | +1.65 dB |

The 0.2 to 0.4 dB short of the hand figure was not broken down (the 50 ps LO
edges, the charge the switches inject at RFM, and the layout's 83 fF of
wiring are the likely parts).

With the fast-settle copy drawn (row mixer_gain, `signoff sim
signoff/mixer.toml mixer --corner C`, extracted mixer, 2026-12-23): +2.030 dB
(tt), +2.037 (ss_cold), +1.804 (ss_hot), +1.774 (ff_hot), against the
datasheet's 2.073 dB at tt and 1.811 dB at ff_hot before it (under 0.05 dB
less). READY's level inside this bench (enabled from the operating point)
was not read; the gain being unchanged says the ifamp's RB bypass is open
there. DRC and LVS of the drawn cell: `signoff run signoff/mixer.toml --only
drc,lvs`, both passed (area 2657.6 um2).

## Not done

No mismatch, no large-signal (compression) run, no noise of the clocked mixer
(ngspice has no periodic noise; the LNA bench's .noise holds the P switch on).
No dummy switches against the LO feedthrough.
