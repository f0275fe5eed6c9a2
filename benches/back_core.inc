* back_core: the IF back end as it sits inside wurx, for the block benches
* (back, back_ac, slicer). The including deck includes cells/wurx.spice and
* defines the supply vdd, the enable en, the IF drive srcp/srcn (the mixer's
* side of iffilt) and the comparator. Biased by the real iref (review D6);
* the IF chain is wurx's own wurx_if (the three ifamp stages and envdet, as sized
* there), fed through the iffilt cell; envdet loaded by cmp, FLAG by 50 fF;
* the top's estimated wire loads as in wurx_front. The comparator (cmp, with
* FLAG's 50 fF) is each deck's own: back and back_ac wire it as in wurx,
* slicer puts a source in series with THR.
xiref vdd 0 en eni enb ready ibn_lna ibp_if1 ibp_if2 ibp_det ibp_cmp ibp_ifm iref
* IBN_LNA's load: the LNA's own PMOS diode size (16/2 um, cells/lna.spice)
xmlna ibn_lna ibn_lna vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xflt  srcp srcn ifp ifn 0 iffilt
xifc  ifp ifn flag det thr vdd 0 ibp_if1 ibp_if2 ibp_det enb ifop ifon ibp_ifm ready wurx_if
* the top's estimated wire loads (as in wurx_front)
cw_ifp  ifp  0 5f
cw_ifn  ifn  0 5f
cw_ifop ifop 0 5f
cw_ifon ifon 0 5f
cw_det  det  0 5f
cw_thr  thr  0 5f
cw_rdy  ready 0 5f
cw_eni  eni  0 10f
cw_enb  enb  0 10f
cw_ibl  ibn_lna 0 5f
cw_ib1  ibp_if1 0 5f
cw_ib2  ibp_if2 0 5f
cw_ibm  ibp_ifm 0 5f
cw_ib3  ibp_det 0 5f
cw_ib4  ibp_cmp 0 5f
