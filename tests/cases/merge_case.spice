* merge case: hand-written extracted netlist for tests/test_merge.py
.subckt blk A B G VDD VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.25 ps=1.5 w=4 l=0.15
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=0.25 pd=1.5 as=0.5 ps=3 w=4 l=0.15
X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.25 ps=1.5 w=4 l=0.5
X3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=9 pd=9 as=9 ps=9 w=8 l=2
X4 A B sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 A VSS 1.5e-15
.ends blk
