* test input: wurx_if whose middle stage's input is not the first stage's output
.subckt wurx_if IFP IFN FLAG DET THR VDD VSS IBP_IF1 IBP_IF2 IBP_DET ENB IFOP IFON IBP_IFM READY
xif1  IFP IFN if1p if1n VDD VSS IBP_IF1 ENB READY ifamp wc=45 lrb=100 lrl=24 wcb=11
xifm  if1n if1p ifmp ifmn VDD VSS IBP_IFM ENB READY ifamp wc=45 lrb=100 lrl=24 wcb=11
xif2  ifmp ifmn IFOP IFON VDD VSS IBP_IF2 ENB READY ifamp wc=30 lrb=8 lrl=16 wcb=16
.ends wurx_if
