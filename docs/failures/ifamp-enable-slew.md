# ifamp: IF common mode and DET 2.9% from final 3 us after enable (ss_cold)

Seen: back end dev deck, ss_cold, EN stepped at 0.1 us: settle_det 2.87%,
IF common mode 1.39% against a 2% limit (ss_hot 1.75%), schematic,
2026-12-22. VCM rose as a ramp for 1.5 us, and the second stage started
late, pulled down by the first stage's common-mode step through its Cc.

Cause: in power-down VCM (and through RB the gates) was tied to VSS. At
enable the 5 uA bias branch had to charge 2 x (Cc + Cg) = 8.6 pF by about
0.95 V: 1.6 us of slew, with the tail in triode (no current, IF common mode
at VDD) until the gates were up.

Fix: VCM is tied to VDD in power-down, so the gates start high and the tail
is in saturation as soon as its current comes; VCM then falls into the
diode stack (branch 10 uA, RX 30 kohm, tau about 0.28 us). A second cut drew
60 uA in power-down through MR and RX from the high VCM; the switch MSY now
cuts that leg. IF common mode and DET are now within 0.016% at 3 us at every
corner.
