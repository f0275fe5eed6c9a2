# spiral: Q = 10 is more than a 6 um met5 track's resistance allows

Seen (2026-12-24, issue 17, while weighing a wider Lg track): cells/coil.spice
gives every spiral the series R of Q = 10 at 2.45 GHz, 1.54 ohm a nH, and
describes the coil as a 6 um met5 track of about 500 um a nH. Magic's sky130A
tech gives met5 29 mohm/sq (`resist (allm5)/metal5 29`, extract style
ngspice), so that track's DC resistance alone is 0.029 x 500/6 = 2.4 ohm a
nH: a Q of at most 6.4 at 2.45 GHz, before any current crowding at the
turns' edges (met5's 1.26 um is under two skin depths, about 1.9 um, so the
skin effect adds little).

Effect (dev runs on copies of the decks of `signoff sim signoff/wurx.toml
lna` and `lnastab`, extracted lna, every coil at Q = 6.4, 2026-12-24): on the
coils of review F4 (Lg 4.5, Ls 1.8, La 8, Lout 4.3 nH) the gain from RFIN to
OUT at 2.45 GHz falls from 20.47 to 17.72 dB at tt and from 18.26 to 15.74 dB
at ss_hot, NF rises to 4.60 dB (tt) and 5.84 dB (ss_hot, limit 6), mu_min
rises to 1.058 and 1.056, S11 -16.4 and -19.8 dB. On the coils before
(4.7 / 1.9 / 3.0 / 4.4 nH) the same change gives 15.97 and 13.78 dB, NF 4.38
and 5.60 dB.

Fixed in the model (issue 17): cells/coil.spice now describes a 6 um met5
track with met4 strapped under it (18 mohm/sq, 1.5 ohm a nH, Q 10.3) and
its larger substrate capacitance, 44 fF/nH for 38; on the F4 coils the LNA
loses 0.3 dB of gain and gains 0.15 to 0.20 dB of NF, mu 1.055 at least
(docs/lna.md, review F4). Still open: the model's Q is the project's assumption and every RF figure
rests on it. Ways to a Q near 10 that the model could then carry with a
reason: met4 strapped under met5 (29 and 47 mohm/sq in parallel, 18
mohm/sq: about 1.5 ohm a nH at DC for the same track) at the cost of met4's
larger capacitance to the substrate (8.42 aF/um2 and 36.68 aF/um in Magic's
tech, against met5's 6.32 and 38.85), or a wider track with its larger
capacitance. Either needs the spiral drawn or field-solved to be more than
an estimate, and each changes every coil's R and C, so the match and mu are
to be retuned with it.
