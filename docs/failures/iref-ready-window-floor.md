# iref: READY cannot be held within 2.0 to 2.7 us over the crossings

Seen: review E6 asks the timer centred with margin; the target set for it was
READY within 2.0 to 2.7 us at the four locked corners, the four crossings and
both supply ends. Bench ready (benches/ready.sp: iref alone, EN step;
schematic; `signoff sim` with the crossing corners, --at vdd=1.62,1.98,
2026-12-23), with Rt at 2360 um (as signed off): READY 2.083 us (x_ss_rc_low,
1.62 V) to 2.919 us (ss_hot, 1.98 V), a ratio of 1.401 against the window's
2.7/2.0 = 1.35.

Cause: READY = tf + t, t = Rt·Ct·ln(1/k). In the models signoff runs
(libs.tech/combined), the NMOS gate capacitance Ct moves by +-0.1 % over tt,
ss and ff (9.331, 9.339, 9.346 pF for Ct's 4 x 30/10 um at 1.4 V, 27 C, a
1 MHz AC run), so t is res_high_po's alone: trc_us (ARM to READY) is 1.962 us
at x_ss_rc_low and 2.681 us at x_ff_rc_high, both at 27 C and 1.62 V, a ratio
of 1.366 from the sheet corner alone (-15.7 % and +15.2 % on tt's 2.328 us).
The crossings move res and cap together, so no MIM or MOS capacitance in
series or parallel can cancel it, and the MOS corners are not tied to the
resistor's; temperature (+4.6 % over -40 to 85 C at ss) and supply (+1.2 %
over 1.62 to 1.98 V) add to it. With the kit's devices a timer of this kind
has a floor of about 1.37 over the crossings, above 1.35 with no margin left.

Not fixed: the timer is centred instead in the specification's window, 2 to
3 us (Rt 2344 um): READY 2.070 to 2.901 us over the corners, crossings and
supply ends, 3.5 % from 2 us and 3.3 % from 3 us (bench ready). Pending
`ready-window-2p7`.
