* cmp: PMOS-input two-stage comparator, restoring inverter, ready/enable gate.
* Design note: docs/cmp.md. INP = DET, INN = THR; FLAG high when INP > INN,
* held low while READY is low or ENB high. IBP takes 10 uA from iref.
.subckt cmp INP INN READY FLAG VDD VSS IBP ENB

* ---- bias: MD takes the 10 uA; MS mirrors it into the PMOS diode MP0
XMD IBP IBP VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6    $ diode, 10 uA from iref
XMS PB IBP VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6     $ 10 uA into MP0
XMP0 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=1.45 pd=11 ps=11    $ PMOS diode, 10 uA

* ---- input stage: PMOS pair, W*L = 45 um2 each (sigma Vt 0.87 mV by the kit's
* 5.86 mV*um); L = 0.15 has the least |Vt| in this kit, which keeps the tail in
* saturation with DET near 0.55 V at ss_cold. Body tied to the common source.
XMPT TS PB VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=1 nf=6 ad=4.35 as=4.35 pd=33 ps=33    $ tail 30 uA = 3 x MP0: O1 slews 15 uA into about 0.2 pF
XMP1 X1 INP TS TS sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=30 ad=45 as=45 pd=360 ps=360  $ input (DET), 30 fingers of 10 um
XMP2 O1 INN TS TS sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=30 ad=45 as=45 pd=360 ps=360  $ input (THR)
XMN1 X1 X1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.6 ps=12.6      $ mirror load, 15 uA; W*L = 12 for matching (0.7 mV at the input)
XMN2 O1 X1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.6 ps=12.6      $ mirror load: O1 rises when INP > INN

* ---- second stage: MN3 as MN1 carries 15 uA at balance against MP3's 15 uA
XMN3 O2 O1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.6 ps=12.6      $ gain stage: O2 falls when INP > INN
XMP3 O2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=1 nf=3 ad=2.2 as=2.2 pd=17 ps=17      $ 15 uA load = 1.5 x MP0

* ---- logic (kit MOS): D1 = not O2; FLAG = D1 and READY and ENL.
* PMOS at L = 0.3: an off PMOS at L = 0.15 leaks 52 nA per um at ff_hot.
XMI1N D1 O2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ restoring inverter
XMI1P D1 O2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ restoring inverter
XMA1 NA D1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ NAND3 pull-up
XMA2 NA READY VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ NAND3 pull-up
XMA3 NA ENL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ NAND3 pull-up
XMA4 NA D1 NB VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ NAND3 pull-down, 3 in series
XMA5 NB READY NC VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NAND3 pull-down
XMA6 NC ENL VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NAND3 pull-down
XMO1 FLAG NA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ output inverter, 50 fF in well under 1 ns
XMO2 FLAG NA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ output inverter
XME1 ENL ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ENL = not ENB
XME2 ENL ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ ENL = not ENB

* ---- power-down: no bias, O1 low, O2 high, so no node floats
XMPD1 IBP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ MD/MS gate low
XMPD2 PB ENL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ PMOS bias gate high
XMPD3 O1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ O1 low: MN3 off
XMPD4 O2 ENL VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ O2 high: D1 low

* ---- estimated wire loads (schematic, until drawn)
Cw_pb PB VSS 3f   $ estimated wire load
Cw_ts TS VSS 5f   $ estimated wire load
Cw_x1 X1 VSS 3f   $ estimated wire load
Cw_o1 O1 VSS 3f   $ estimated wire load
Cw_o2 O2 VSS 3f   $ estimated wire load
Cw_d1 D1 VSS 2f   $ estimated wire load
Cw_na NA VSS 2f   $ estimated wire load
Cw_nb NB VSS 1f   $ estimated wire load
Cw_nc NC VSS 1f   $ estimated wire load
Cw_enl ENL VSS 2f $ estimated wire load
.ends cmp
