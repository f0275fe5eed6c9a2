# ifamp: IF common mode and DET not settled 3 us after enable (ss_cold)

Seen: the back end at ss_cold, EN stepped at 0.1 us: DET was still more
than 2 % from its final value 3 us after enable. VCM rose as a ramp for
over a microsecond, and the second stage started late, pulled down by the
first stage's common-mode step through its Cc. Seen while the first cut was designed (2026-12-22), in a scratch back-end deck that was not kept; its figures are not given here.

Cause: in power-down VCM (and through RB the gates) was tied to VSS. At
enable the 5 uA bias branch had to slew both coupling caps by about 1 V (a
hand figure of 1.6 us), with the tail in triode (no current, IF common mode
at VDD) until the gates were up.

Fix: VCM is tied to VDD in power-down, so the gates start high and the tail
is in saturation as soon as its current comes; VCM then falls into the
diode stack (branch 10 uA, RX 30 kohm, tau about 0.28 us). A second cut drew
60 uA in power-down through MR and RX from the high VCM; the switch MSY now
cuts that leg. IF common mode and DET are now within 0.0035 % and 0.0072 %
of final at 3 us at every corner (rows settle_ifcm, settle_det, bench rx,
README's CI run).
