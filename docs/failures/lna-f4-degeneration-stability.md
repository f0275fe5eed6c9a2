# lna: less degeneration for gain takes mu under the 1.05 margin (review F4)

Seen (2026-12-24, issue 17; dev runs on copies of the decks of `signoff sim
signoff/wurx.toml lna` and `lnastab`, extracted lna): the gain that a smaller
Ls gives (Ls 1.5 nH with Lg 4.5: +1.3 dB at tt and ss_hot; Ls 1.2 nH with
Lout 4.7: +1.5 to +2.1 dB) comes with mu_min 1.045 to 1.048 (Ls 1.5) and
1.039 to 1.041 (Ls 1.2) at 33 to 38 GHz, under the 1.05 that review F3 set
as the margin; the row's own limit, 1, holds. The minimum is the die's motion
on its bonds (docs/lna.md, review F3), with Ls and the VSSLS bonds in it: mu
rises with more loss in Ls (Q 6.4 on Ls alone: 1.051 at tt) and with Ls from
1.5 to 1.8 nH (1.045 to 1.052 at ss_hot). Ls 1.2 nH also left S11 at ff_hot
at -9.2 dB with Lout 4.4 nH (stretch -10 dB).

Tried, not kept: an RC from the RFIN pad to VSSRF (50 ohm and 60 or 100 fF)
with Ls 1.5 nH: mu 1.050 to 1.052, but S11 at ff_hot -8.9 to -9.3 dB; a
shunt capacitor at the RFIN pad (100 fF to 1.4 pF, ideal) with a larger Lg
(up to 6.6 nH) to step the input's real part up (Ls 1.2 nH): at a given Lg
the real part fell with every capacitor, the larger Lg that raised it cost
gain (17.4 to 20.2 dB at tt against 20.75 dB with neither), and NF rose by
up to 1.1 dB at tt; a lower capacitance on
Lg alone (10 fF/nH, a narrower track) raised mu and S11 but not the gain, and
its track's resistance would lower Lg's Q (Q 6.4 on Lg: -0.8 dB).

Fix: Ls stays at 1.8 nH, where mu is 1.052 at ss_hot, and the gain comes
from the interstage coil La (3 to 8 nH: about +0.35 dB a nH, NF +0.07 dB a
nH, mu unchanged) with Lout 4.3 and Lg 4.5 nH (docs/lna.md, "Review F4").
