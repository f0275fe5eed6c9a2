* test input: wurx_if with its three stages written out of chain order
.subckt wurx_if IFP IFN FLAG DET THR VDD VSS IBP_IF1 IBP_IF2 IBP_DET ENB IFOP IFON IBP_IFM READY
xif2  ifmp ifmn IFOP IFON VDD VSS IBP_IF2 ENB READY ifamp wc=30 lrb=8 lrl=16 wcb=16
xif1  IFP IFN if1p if1n VDD VSS IBP_IF1 ENB READY ifamp wc=45 lrb=100 lrl=24 wcb=11
xifm  if1p if1n ifmp ifmn VDD VSS IBP_IFM ENB READY ifamp wc=45 lrb=100 lrl=24 wcb=11
.ends wurx_if
