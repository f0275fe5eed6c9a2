# conv: the conversion gain read before the IF stages had settled

**What failed.** The model bench's first runs (wurx/modelbench.py, its chain
run a copy of bench `conv`: -70 dBm at 2.43 GHz, window 0.4 to 0.6 us)
disagreed with the model by 2.92 dB at ss_cold and 1.00 dB at ss_hot
(against 0.52 dB at tt and 0.08 dB at ff_hot), the transistors being the
lower. Bench `conv` itself printed 44.3 dB at ss_cold in the clean-clone CI
run of 27368a5, against 49.0 dB at tt. Run: `signoff sim` of the model bench
in a development configuration, 2026-12-22, lna and mixer extracted.

**Cause.** The bench's LO started with LOP low and LON high, so the operating
point had only the N switch on: the P side's held node sat wherever the off
switch left it. Once the LO ran, that node stepped to the switch node's
level, and the step reached the first ifamp's gates through its slow input
coupling (RB 100 kohm, Cc 4 pF: tau about 0.4 us, docs/ifamp.md). The offset
it left unbalanced the pair and compressed its gain until it decayed. The
same deck run to 2 us at ss_cold read, window by window (0.2 us windows from
0.2 us): 41.3, 44.1, 45.8, 46.7, 47.2, 47.6, 47.7, 47.8, 47.9 dB, with IFO's
differential mean falling from -59 mV. The slow corner's smaller
overdrive shows the offset most.

**Fix.** The bench's LO starts with both switches on: LOP high until half an
LO period, LON falling at 0, complementary from then on (benches/conv.sp and
the model bench's chain and mixer runs). The operating point then holds both
held nodes at the switch node's level and nothing steps when the LO starts.
The same 1 us run at ss_cold read 48.06 dB in every 0.2 us window from
0.2 us, IFO's mean under 0.3 mV. With the IF settled from the start, the window moved to 0.2 to 0.4 us and
the run ends at 0.4 us (a third shorter). The receiver's own benches are unaffected:
in `rx` and `rx_offset` the first tone comes 4 us after enable. The row
conv_gain (at least 30 dB) was met before and after; its figure at the slow
corners was low by up to 3.8 dB.
