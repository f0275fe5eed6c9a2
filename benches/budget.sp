budget: each block's supply current, the receiver enabled and idle
* The die's blocks as cells/wurx.spice wires them (wurx_front, wurx_if,
* wurx_die), each on its own ammeter from the supply: iref, the LNA's bias
* mirror and trim legs (the lna's VDD pin), the LNA's own stack (ITEST, the
* tank's top), the mixer's bias, each IF stage, the detector, the
* comparator. The three IF stages and the detector are instantiated here with
* the sizes wurx_if gives them; the same die whole (wurx_die) on a supply of
* its own gives the check: gap_pct, the blocks' sum against the whole die.
* EN rises at 0.1 us; no tone; LO static (LOP high, LON low); code 8; the
* pads tied as in use (ITEST to VDD, VSSRF and VSSLS to ground, the antenna
* pad to 50 ohm). Currents: mean of 3.6 to 4.0 us (after READY), in uA.
.include ../cells/wurx.spice

vdd   vdd 0 {vdd}
ven   en 0 pwl(0 0 100n 0 101n {vdd})
vt3   trim3 0 {vdd}
vt2   trim2 0 0
vt1   trim1 0 0
vt0   trim0 0 0
vlop  lop 0 {vdd}
vlon  lon 0 0

* ---- one ammeter a block
vi_iref vdd d_iref 0
vi_lnab vdd d_lnab 0                        $ lna's VDD pin: bias mirror, trim legs, cascode bias
vi_lnac vdd d_lnac 0                        $ ITEST: the LNA's stack (M1's current)
vi_mix  vdd d_mix 0
vi_if1  vdd d_if1 0
vi_ifm  vdd d_ifm 0
vi_if2  vdd d_if2 0
vi_det  vdd d_det 0
vi_cmp  vdd d_cmp 0

xiref  d_iref 0 en eni enb ready ibn_lna ibp_if1 ibp_if2 ibp_det ibp_cmp ibp_ifm iref
rs     rfp 0 50
xlnarf rfp lnaout d_lnab 0 0 d_lnac ibn_lna trim3 trim2 trim1 trim0 eni enb lna_rf
xmix   lnaout lop lon mixp mixn d_mix 0 eni enb ready mixer
xflt   mixp mixn ifp ifn 0 iffilt
xif1   ifp ifn if1p if1n d_if1 0 ibp_if1 enb ready ifamp wc=45 lrb=300 lrl=24 wcb=11
xifm   if1p if1n ifmp ifmn d_ifm 0 ibp_ifm enb ready ifamp wc=45 lrb=100 lrl=24 wcb=11 lp=0.25
xif2   ifmp ifmn ifop ifon d_if2 0 ibp_if2 enb ready ifamp wc=30 lrb=8 lrl=16 wcb=16 wsw=1
xdet   ifop ifon flag det thr d_det 0 ibp_det enb ready envdet
xcmp   det thr ready flag d_cmp 0 ibp_cmp enb cmp
cfl    flag 0 50f

* ---- the whole die on its own supply
vi_die vdd d_die 0
rs2    rfp2 0 50
xdie   d_die 0 0 0 d_die rfp2 lop lon en trim3 trim2 trim1 trim0 flag2 det2 thr2 ready2 ifop2 ifon2
+ wurx_die
cfl2   flag2 0 50f

.save v(vdd) i(vi_iref) i(vi_lnab) i(vi_lnac) i(vi_mix) i(vi_if1) i(vi_ifm) i(vi_if2) i(vi_det) i(vi_cmp) i(vi_die) v(ready)
.tran 2n 4u 0 2n

.control
run
meas tran a_iref avg i(vi_iref) from=3.6u to=4.0u
meas tran a_lnab avg i(vi_lnab) from=3.6u to=4.0u
meas tran a_lnac avg i(vi_lnac) from=3.6u to=4.0u
meas tran a_mix  avg i(vi_mix)  from=3.6u to=4.0u
meas tran a_if1  avg i(vi_if1)  from=3.6u to=4.0u
meas tran a_ifm  avg i(vi_ifm)  from=3.6u to=4.0u
meas tran a_if2  avg i(vi_if2)  from=3.6u to=4.0u
meas tran a_det  avg i(vi_det)  from=3.6u to=4.0u
meas tran a_cmp  avg i(vi_cmp)  from=3.6u to=4.0u
meas tran a_die  avg i(vi_die)  from=3.6u to=4.0u
let iref_ua = 1e6*a_iref
let lna_bias_ua = 1e6*a_lnab
let lna_core_ua = 1e6*a_lnac
let mixer_ua = 1e6*a_mix
let if1_ua = 1e6*a_if1
let ifm_ua = 1e6*a_ifm
let if2_ua = 1e6*a_if2
let envdet_ua = 1e6*a_det
let cmp_ua = 1e6*a_cmp
let total_ua = iref_ua + lna_bias_ua + lna_core_ua + mixer_ua + if1_ua + ifm_ua + if2_ua + envdet_ua + cmp_ua
let die_ua = 1e6*a_die
let gap_pct = 100*(total_ua - die_ua)/die_ua
let total_mw = 1e-3*total_ua*v(vdd)[0]
print iref_ua lna_bias_ua lna_core_ua mixer_ua if1_ua ifm_ua if2_ua envdet_ua cmp_ua total_ua die_ua gap_pct total_mw
.endc
.end
