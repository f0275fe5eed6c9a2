* wurx: 2.45 GHz wake-up receiver, top level (included by the benches; never
* a listed cell, so that a drawn leaf's extraction is seen inside it).
* Blocks as in docs and the plan: iref -> lna -> mixer -> iffilt -> ifamp x3
* -> envdet -> cmp -> FLAG. The four coils are lumped models (Q = 10) outside
* the drawn core.
* Three levels, all wiring: wurx_if (the three ifamp stages and envdet, IF in to
* DET/THR), wurx_front (everything but the comparator: iref, LNA, mixer,
* iffilt, wurx_if, and every top-level wire load) and wurx = wurx_front + cmp.
* The split lets a bench put a DC source between THR and the comparator
* (benches/rx_offset.sp, review C2) and the block benches use the IF chain
* exactly as wired here (benches/back_core.inc); wurx has no switch for it.
.include coil.spice

* ---- the IF chain: three ifamp stages and the detector. The stages differ
* only in their sizes (docs/ifamp.md, reviews D1 and D8). The first and the
* middle stage have the slow coupling (RB 300 and 100 kohm, tau about 1.3 us
* and 435 ns: a small residue of a burst's edges at their gates; the first
* slower still, since its residue now passes the middle stage's gain) and
* RL 4.2 kohm; the last
* (limiting) stage has the fast coupling (Cc 1.8 pF, RB 8 kohm, tau about
* 22 ns) that clears the offset a full-scale burst leaves at its gates, and
* turns the slow residues ahead of it into a small one (times tau2/tau1).
* The middle stage (review D8, the sensitivity stretch) is the first stage's
* sizes: it lifts the first stage's gain too (its slow coupling is a lighter
* load than the fast one), about +16 dB ahead of the detector for 0.4 mW.
* A middle stage with the fast coupling was tried first and failed the
* -10 dBm off edge (docs/failures/sensitivity-stretch.md).
.subckt wurx_if IFP IFN FLAG DET THR VDD VSS IBP_IF1 IBP_IF2 IBP_DET ENB IFOP IFON IBP_IFM READY
xif1  IFP IFN if1p if1n VDD VSS IBP_IF1 ENB READY ifamp wc=45 lrb=300 lrl=24 wcb=11
xifm  if1p if1n ifmp ifmn VDD VSS IBP_IFM ENB READY ifamp wc=45 lrb=100 lrl=24 wcb=11
xif2  ifmp ifmn IFOP IFON VDD VSS IBP_IF2 ENB READY ifamp wc=30 lrb=8 lrl=16 wcb=16
xdet  IFOP IFON FLAG DET THR VDD VSS IBP_DET ENB envdet
cw_if1p   if1p   VSS 5f   $ estimated wire load
cw_if1n   if1n   VSS 5f   $ estimated wire load
cw_ifmp   ifmp   VSS 5f   $ estimated wire load
cw_ifmn   ifmn   VSS 5f   $ estimated wire load
.ends wurx_if

* ---- everything but the comparator; DET, THR, READY, IBP_CMP and ENB are
* the comparator's inputs, IFOP/IFON brought out for the benches' probes
.subckt wurx_front VDD VSS ITEST RFIN LOP LON EN TRIM3 TRIM2 TRIM1 TRIM0 FLAG
+ DET THR READY IBP_CMP ENB IFOP IFON
* coils (values from the LNA design note, docs/lna.md)
xlg   RFIN rfg    coil l=6.3n   $ Lg: gate coil, Lg+Ls resonates with Ct*CB/(Ct+CB) of the extracted lna
xls   src  VSS    coil l=1.5n   $ Ls: source degeneration, gm1*Ls/Ct sets the 50 ohm real part
xla   d1   s2     coil l=3n     $ La: interstage coil between M1 and M2
xlout lnaout ITEST coil l=4.3n  $ Lout: output tank, top at ITEST (R2)

xiref VDD VSS EN eni ENB READY ibn_lna ibp_if1 ibp_if2 ibp_det IBP_CMP ibp_ifm iref
xlna  rfg src d1 s2 lnaout VDD VSS ibn_lna TRIM3 TRIM2 TRIM1 TRIM0 eni ENB lna
xmix  lnaout LOP LON mixp mixn VDD VSS eni ENB READY mixer
xflt  mixp mixn ifp ifn VSS iffilt
xifc  ifp ifn FLAG DET THR VDD VSS ibp_if1 ibp_if2 ibp_det ENB IFOP IFON ibp_ifm
+ READY wurx_if

* estimated wire loads of the top-level nets (ideal C, estimates until drawn)
cw_mixp   mixp   VSS 5f   $ estimated wire load
cw_mixn   mixn   VSS 5f   $ estimated wire load
cw_ifp    ifp    VSS 5f   $ estimated wire load
cw_ifn    ifn    VSS 5f   $ estimated wire load
cw_ifop   IFOP   VSS 5f   $ estimated wire load
cw_ifon   IFON   VSS 5f   $ estimated wire load
cw_det    DET    VSS 5f   $ estimated wire load
cw_thr    THR    VSS 5f   $ estimated wire load
cw_ready  READY  VSS 5f   $ estimated wire load
cw_eni    eni    VSS 10f  $ estimated wire load: enable to every block
cw_enb    ENB    VSS 10f  $ estimated wire load: enable to every block
cw_ibl    ibn_lna VSS 5f  $ estimated wire load
cw_ib1    ibp_if1 VSS 5f  $ estimated wire load
cw_ib2    ibp_if2 VSS 5f  $ estimated wire load
cw_ibm    ibp_ifm VSS 5f  $ estimated wire load
cw_ib3    ibp_det VSS 5f  $ estimated wire load
cw_ib4    IBP_CMP VSS 5f  $ estimated wire load
.ends wurx_front

* ---- the receiver: the front and the comparator
.subckt wurx VDD VSS ITEST RFIN LOP LON EN TRIM3 TRIM2 TRIM1 TRIM0 FLAG
xfront VDD VSS ITEST RFIN LOP LON EN TRIM3 TRIM2 TRIM1 TRIM0 FLAG det thr ready
+ ibp_cmp enb ifop ifon wurx_front
xcmp  det thr ready FLAG VDD VSS ibp_cmp enb cmp
.ends wurx
