ifsw: the ifamp's fast-settle switch (RB bypass) on its own and in the cell (review F2)
* Two parts, both at the operating point:
*  1. The switch alone (a DC deck): the device of XSWNP in cells/ifamp.spice
*     at the first stage's size (nfet_01v8 24/0.15 in two fingers, gate at
*     VDD, body on VCM) with one end at the VCM the cell sets at this corner
*     and the other 5 mV above, then below; its on-resistance is 5 mV over
*     the mean of the two currents. Beside it, the same way, for the record of
*     docs/failures/if-settle-switch-off-cold.md: the same NMOS with its body
*     on VSS (what it is without its own p-well), and review E3's PMOS
*     (pfet_01v8 10/0.35, nf 2, gate at 0 V, body on VCM). Keep the device
*     lines equal to the cell's.
*  2. The cell itself (ifamp at the first stage's sizes, RB 300 kohm, biased
*     by the real iref as in the receiver, so that VCM is the receiver's): a
*     differential AC drive of 1 V at INP/INN; the real part of each side's
*     impedance is RB in parallel with the switch (Cc's reactance is
*     imaginary; the gate's 0.3 pF moves it by under 0.1 %: 1 MHz with the
*     switch on, 100 kHz with it off). The cell's READY pin at 0 V (switch
*     on), then at VDD (off); iref's own READY output is left unloaded.
* With mismatch samples each device draws its own Vt; VCM (and so part 1's
* operating level) is the sample's.
* Figures:
*  vcm_v            the cell's VCM (READY low), the switch's operating level
*  sw_ron_kohm      part 1, the switch alone
*  sw_vt_v          part 1, its threshold there (body on VCM, no back bias):
*                   its overdrive is vdd - vcm_v - sw_vt_v
*  sw_nvss_kohm     part 1, the same NMOS with its body on VSS (VCM of back
*                   bias), for the record
*  ref_pmos_kohm    part 1, review E3's PMOS, for the record
*  sw_off_pa        part 1, the switch off (gate 0 V) with 0.3 V across it,
*                   one end at VCM
*  gate_r_on_kohm   part 2, the gate's resistance to VCM, READY low
*  gate_r_off_kohm  part 2, the same with READY high (RB alone if the switch
*                   is off)
* A failed operating point leaves a sentinel of 1e6 kohm (fails the rows).

vdd   vdd 0 {vdd}
vrdy  rdy 0 0
ven   en 0 {vdd}
xiref vdd 0 en eni enb ready_i ibn_lna ibp ibp_if2 ibp_det ibp_cmp ibp_ifm iref
* IBN_LNA's load: the LNA's own PMOS diode size (as in benches/back_core.inc)
xmlna ibn_lna ibn_lna vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
vinp  inp 0 dc 0.25 ac 0.5
vinn  inn 0 dc 0.25 ac 0.5 180
xamp  inp inn outp outn vdd 0 ibp enb rdy ifamp wc=45 lrb=300 lrl=24 wcb=11

* part 1: the switch alone, at the cell's VCM (set below)
va    sa 0 0.94
vbp   sbp 0 0.945
vbn   sbn 0 0.935
vmp   sbp dp 0
vmn   sbn dn 0
xswp  dp vdd sa sa sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xswn  dn vdd sa sa sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* the same NMOS with its body on VSS
vmvp  sbp vp 0
vmvn  sbn vn 0
xvp   vp vdd sa 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xvn   vn vdd sa 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* review E3's PMOS
vmpp  sbp pp 0
vmpn  sbn pn 0
xrpp  pp 0 sa sa sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xrpn  pn 0 sa sa sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
* off: gate at 0 V, one end at VCM, the other 0.3 V above (a signal's worth)
vbo   sbo 0 1.24
vmo   sbo do 0
xswo  do 0 sa sa sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

.csparam vddc = {vdd}
.control
let vcm_v = -1
let sw_ron_kohm = 1e6
let sw_nvss_kohm = 1e6
let ref_pmos_kohm = 1e6
let gate_r_on_kohm = 1e6
let gate_r_off_kohm = 1e6
let sw_off_pa = 1e6
let sw_vt_v = -1
op
let vcm = v(xamp.vcm)
if vcm > 0.3
  let vcm_v = vcm
  let vp = vcm + 0.005
  let vn = vcm - 0.005
  alter va dc = vcm
  alter vbp dc = vp
  alter vbn dc = vn
  let vo = vcm + 0.3
  alter vbo dc = vo
  op
  let sw_off_pa = 1e12*abs(i(vmo))
  let sw_vt_v = @m.xswp.msky130_fd_pr__nfet_01v8[vth]
  let isw = 0.5*(abs(i(vmp)) + abs(i(vmn)))
  let ivs = 0.5*(abs(i(vmvp)) + abs(i(vmvn)))
  let iref = 0.5*(abs(i(vmpp)) + abs(i(vmpn)))
  if isw > 0
    let sw_ron_kohm = 0.005/isw/1e3
  end
  if ivs > 0
    let sw_nvss_kohm = 0.005/ivs/1e3
  end
  if iref > 0
    let ref_pmos_kohm = 0.005/iref/1e3
  end
end
ac lin 1 1meg 1meg
let zon = 0.5/(-i(vinp))
let gate_r_on_kohm = real(zon)/1e3
alter vrdy dc = vddc
ac lin 1 100k 100k
let zoff = 0.5/(-i(vinp))
let gate_r_off_kohm = real(zoff)/1e3
echo "vcm_v = $&vcm_v"
echo "sw_ron_kohm = $&sw_ron_kohm"
echo "sw_vt_v = $&sw_vt_v"
echo "sw_nvss_kohm = $&sw_nvss_kohm"
echo "ref_pmos_kohm = $&ref_pmos_kohm"
echo "sw_off_pa = $&sw_off_pa"
echo "gate_r_on_kohm = $&gate_r_on_kohm"
echo "gate_r_off_kohm = $&gate_r_off_kohm"
.endc
.end
