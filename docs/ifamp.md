# ifamp: AC-coupled NMOS pair, used twice

Cell `cells/ifamp.spice`, `.subckt ifamp INP INN OUTP OUTN VDD VSS IBP ENB`.
Every figure here is a schematic simulation (ngspice, kit models, junction
areas, estimated wire loads), run 2026-12-22 with ideal 10 uA sources in place
of `iref`, in two dev decks of the back end (two ifamp, envdet, cmp) that are
scratch, not in the repository: `back` (transient, keyed IF) and `back_ac`
(small signal), run through signoff with a dev configuration. The first ifamp
is fed through 4 kohm and 0.1 pF per side, like `iffilt`; the second is loaded
by `envdet`, `envdet` by `cmp`, FLAG by 50 fF.

## Circuit

- Input: Cc = 4.05 pF (MIM) per side to the gate, RB = 40 kohm (res_high_po)
  to VCM.
- Pair M1/M2: 150/0.15 um (15 fingers), 100 uA each, gm/Id about 20.
  M1's drain is OUTN, so the stage is non-inverting.
- Loads RL = 2.8 kohm (res_high_po 2 x 16 um) to VDD; Cband = 0.51 pF (MIM)
  per output sets the band edge.
- Tail MT 80/1 um, 20 x the diode MD (4/1 um) that takes the 10 uA at IBP.
- VCM = Vgs(MR) + 10 uA x RX: MR (15/0.15 um) is the pair at its current
  density; RX = 30 kohm, so the pair's source sits near 0.3 V, the tail's
  headroom. The 10 uA comes from MS (= MD) through a PMOS mirror.
- Power-down (ENB high): IBP tied to VSS (no tail, no bias branch), the PMOS
  bias gate and VCM tied to VDD (the pair's gates follow through RB), the
  RX leg cut by MSY. ENL is made inside from ENB. Off PMOS have L = 0.3 um.

## Equations with numbers (tt) against simulation

| quantity | equation | hand | simulated |
|---|---|---|---|
| pair gm, ro | op | - | 2.28 mS, 11.3 kohm (back_ac op, tt) |
| gain at the gate | gm (RL ‖ ro) | 2.28m x 2.24k = 5.1 (14.2 dB) | - |
| coupling loss | Cc/(Cc+Cg), Cg = 0.31 pF with Miller | -0.6 dB | gate/input -0.6 dB |
| gain a stage at 20 MHz | both, less the band edge | about 13.3 dB | 12.7 dB (1st), 13.05 dB (2nd) |
| high-pass | 1/(2 pi RB (Cc+Cg)) | 0.91 MHz (tau 174 ns) | 0.83 / 0.87 MHz |
| band edge | loaded output | 80 MHz | 84 MHz (1st, 2nd stage as load), 109 MHz (2nd, envdet as load) |
| output common mode | VDD - Id RL | 1.52 V | 1.513 V |
| tail headroom | 10 uA x RX | 0.3 V | Vds 0.33 V, Vdsat 0.14 V |
| input load on iffilt | Cc in series with Cg | 0.29 pF | 310 fF and 39 kohm per side at 20 MHz |

Gain over corners (back_ac, run folder build/signoff/dev-back.sim.back+back_ac,
first ifamp's input to the second's output, 20 MHz):

| corner | 1st stage | 2nd stage | total | high-pass 1st/2nd | band edge 1st/2nd |
|---|---|---|---|---|---|
| tt | 12.70 dB | 13.05 dB | 25.75 dB | 0.83 / 0.87 MHz | 84 / 109 MHz |
| ss_cold | 14.16 | 14.56 | 28.72 | 0.69 / 0.73 | 72 / 94 |
| ss_hot | 12.86 | 13.28 | 26.14 | 0.66 / 0.69 | 68 / 86 |
| ff_hot | 11.48 | 11.80 | 23.28 | 1.02 / 1.08 | 100 / 130 |

The spread follows RL (res corners -15%/+14%, +2.8% at 85 C) and gm/Id.

## Limited swing (not met: 60 to 100 mV per side was asked)

For a resistively loaded pair the small-signal gain is A = gm RL and the
swing per side when the tail is fully steered is a = Id RL, so A/a = gm/Id,
at most 1/(n UT), about 25 to 28 /V here. A stage of +13 dB (A = 4.5)
therefore limits at a >= A/(gm/Id) = 4.5/20 = 0.22 V per side; 60 to 100 mV
per side would allow only A = 1.2 to 2 (+2 to +6 dB). The design keeps the
gain (so that the second stage limits at ss_hot too) and accepts the larger,
still bounded swing. Swing per side at the second ifamp's output, in the
burst (back, 2026-12-22, schematic):

| case (IF at the first input, peak differential) | swing per side |
|---|---|
| tt, 22 mV | 188 mV |
| ss_cold, 22 mV | 249 mV |
| ss_hot, 22 mV / 15 mV | 202 / 146 mV |
| ff_hot, 22 mV / 35 mV | 145 / 199 mV |

At ss_hot with 15 mV the second stage is not fully limited (146 mV against
about 230 mV full steering), and the swing spans 141 to 150 mV over 5
mismatch samples there. What this costs downstream (a larger detector step,
a slower off edge, more ripple) is in docs/envdet.md and docs/cmp.md.

## Enable and settling (back, EN and ENB stepped at 0.1 us)

VCM and the gates start at VDD, so the tail is saturated as soon as its
current comes; VCM falls to its value with tau = (RX + 1/gm(MR)) x 2 (Cc+Cg),
about 0.28 us. IF common mode 3 us after enable against the mean of 3.6 to
4.1 us: 0.003% (tt), 0.004% (ss_cold), 0.006% (ss_hot), 0.001% (ff_hot), both
stages under 0.016%; 0.007% at most over 5 mismatch samples at ss_hot (run
folders build/signoff/dev-back.sim.back+back_ac, dev-back.mc.ss_hot_15m).

## Current

From VDD 225 uA a stage at tt (tail 205 uA, VCM branch 10 uA, PMOS diode
branch 10 uA), plus the 10 uA from iref at IBP; 221 to 230 uA over corners.
This is 12% over the plan's 200 uA. IBP sits at 0.72 V (tt), 0.77 V (ss_cold),
0.71 V (ss_hot), 0.68 V (ff_hot). Power-down current of the whole back end
(two ifamp, envdet, cmp) with ENB high: 0.09 nA at tt, 1.2 nA at ff_hot.

## Not run

Noise (.noise) of the IF chain, the stages' linearity apart from the burst
swing, and any run with the real iref, mixer and iffilt.
