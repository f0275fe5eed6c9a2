mixer: conversion gain of the mixer and its filter, RF node to the held IF at 20 MHz
* The drawn mixer between its real neighbours, as schematics: in front the
* package (cells/package.spice) with the die's decoupling and lna_rf (the lna
* with its on-chip spirals, Q = 10; cells/wurx.spice) biased by iref, all
* on the die's supply, a -70 dBm 2.43 GHz tone at
* the pin through 50 ohm (linear); behind it iffilt, loaded by the first
* ifamp stage (its input: AC coupling and pair), itself loaded by the second,
* both biased by iref.
* LO 2.45 GHz square, 0..vdd, through 50 ohm with 50 ps edges (benches/lo.inc). Code 8,
* enabled from the start (operating point first, so the bias is settled).
* gain_db: amplitude of v(ifp)-v(ifn) (the filter outputs, the ifamp input)
* at 20 MHz against v(lnaout) (the mixer's RF pin) at 2.43 GHz, each by a
* single-bin Fourier integral over the same 200 ns window, 0.2 to 0.4 us
* (4 IF cycles, 486 RF cycles: whole cycles of both). The LO (benches/lo.inc)
* holds both switches half on at the operating point, so the held IF nodes
* and the ifamp's input coupling start balanced and the window need not wait
* for its RB*Cc (it waited until 1.0 us behind an LO that started with one
* switch on: 1.863 against 1.946 dB at tt, the LO's shape, and 0.001 dB
* between the two windows with this LO; docs/convergence.md).
.include ../cells/wurx.spice
.include ../cells/lna.spice
.include ../cells/iref.spice
.include ../cells/iffilt.spice
.include ../cells/ifamp.spice
.include lo.inc
xlo   lop lon vss_d lo
.include mixer_body.inc
.end
