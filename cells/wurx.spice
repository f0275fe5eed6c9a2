* wurx: 2.45 GHz wake-up receiver, top level (included by the benches; never
* a listed cell, so that a drawn leaf's extraction is seen inside it).
* Blocks as in docs and the plan: iref -> lna -> mixer -> iffilt -> ifamp x2
* -> envdet -> cmp -> FLAG. The four coils are lumped models (Q = 10) outside
* the drawn core.
.include coil.spice

.subckt wurx VDD VSS ITEST RFIN LOP LON EN TRIM3 TRIM2 TRIM1 TRIM0 FLAG
* coils (values from the LNA design note, docs/lna.md)
xlg   RFIN rfg    coil l=6.9n   $ Lg: gate coil, Lg+Ls resonates with Ct*CB/(Ct+CB)
xls   src  VSS    coil l=1.5n   $ Ls: source degeneration, gm1*Ls/Ct sets the 50 ohm real part
xla   d1   s2     coil l=3n     $ La: interstage coil between M1 and M2
xlout lnaout ITEST coil l=4.3n  $ Lout: output tank, top at ITEST (R2)

xiref VDD VSS EN eni enb ready ibn_lna ibp_if1 ibp_if2 ibp_det ibp_cmp iref
xlna  rfg src d1 s2 lnaout VDD VSS ibn_lna TRIM3 TRIM2 TRIM1 TRIM0 eni enb lna
xmix  lnaout LOP LON mixp mixn VDD VSS eni enb mixer
xflt  mixp mixn ifp ifn VSS iffilt
xif1  ifp ifn if1p if1n VDD VSS ibp_if1 enb ifamp
xif2  if1p if1n ifop ifon VDD VSS ibp_if2 enb ifamp
xdet  ifop ifon FLAG det thr VDD VSS ibp_det enb envdet
xcmp  det thr ready FLAG VDD VSS ibp_cmp enb cmp

* estimated wire loads of the top-level nets (ideal C, estimates until drawn)
cw_mixp   mixp   VSS 5f   $ estimated wire load
cw_mixn   mixn   VSS 5f   $ estimated wire load
cw_ifp    ifp    VSS 5f   $ estimated wire load
cw_ifn    ifn    VSS 5f   $ estimated wire load
cw_if1p   if1p   VSS 5f   $ estimated wire load
cw_if1n   if1n   VSS 5f   $ estimated wire load
cw_ifop   ifop   VSS 5f   $ estimated wire load
cw_ifon   ifon   VSS 5f   $ estimated wire load
cw_det    det    VSS 5f   $ estimated wire load
cw_thr    thr    VSS 5f   $ estimated wire load
cw_ready  ready  VSS 5f   $ estimated wire load
cw_eni    eni    VSS 10f  $ estimated wire load: enable to every block
cw_enb    enb    VSS 10f  $ estimated wire load: enable to every block
cw_ibl    ibn_lna VSS 5f  $ estimated wire load
cw_ib1    ibp_if1 VSS 5f  $ estimated wire load
cw_ib2    ibp_if2 VSS 5f  $ estimated wire load
cw_ib3    ibp_det VSS 5f  $ estimated wire load
cw_ib4    ibp_cmp VSS 5f  $ estimated wire load
.ends wurx
