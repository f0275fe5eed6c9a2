* if_nodes: the IF chain's common-mode probes (review E3), the one place that
* names the receiver's inner IF nets; included by benches/rx_body.inc and
* benches/settle.sp, whose decks define xdut (wurx, or rx_offset's wurx_vos,
* each holding the die as xdie and its front as xfront). A change of the
* top's hierarchy changes these lines only.
* Each probe is the common mode of one IF pair, in the chain's order:
*  1 cm_mix  mixer outputs (mixp, mixn: the mixer's RFM through its switches)
*  2 cm_flt  filter outputs (ifp, ifn: the first stage's input)
*  3 cm_g1   first stage's gates (xif1: gp, gn)
*  4 cm_o1   first stage's outputs (if1p, if1n)
*  5 cm_gm   middle stage's gates (xifm: gp, gn)
*  6 cm_om   middle stage's outputs (ifmp, ifmn)
*  7 cm_g2   last stage's gates (xif2: gp, gn)
*  8 cm_ifo  last stage's outputs (IFOP, IFON)
bcm_mix cm_mix 0 v = 0.5*(v(xdut.xdie.xfront.mixp) + v(xdut.xdie.xfront.mixn))
bcm_flt cm_flt 0 v = 0.5*(v(xdut.xdie.xfront.ifp) + v(xdut.xdie.xfront.ifn))
bcm_g1  cm_g1  0 v = 0.5*(v(xdut.xdie.xfront.xifc.xif1.gp) + v(xdut.xdie.xfront.xifc.xif1.gn))
bcm_o1  cm_o1  0 v = 0.5*(v(xdut.xdie.xfront.xifc.if1p) + v(xdut.xdie.xfront.xifc.if1n))
bcm_gm  cm_gm  0 v = 0.5*(v(xdut.xdie.xfront.xifc.xifm.gp) + v(xdut.xdie.xfront.xifc.xifm.gn))
bcm_om  cm_om  0 v = 0.5*(v(xdut.xdie.xfront.xifc.ifmp) + v(xdut.xdie.xfront.xifc.ifmn))
bcm_g2  cm_g2  0 v = 0.5*(v(xdut.xdie.xfront.xifc.xif2.gp) + v(xdut.xdie.xfront.xifc.xif2.gn))
bcm_ifo cm_ifo 0 v = 0.5*(v(xdut.ifop) + v(xdut.ifon))
.save v(cm_mix) v(cm_flt) v(cm_g1) v(cm_o1) v(cm_gm) v(cm_om) v(cm_g2) v(cm_ifo)
