startup bench: iref start-up on a slow supply ramp and on an enable step
* Two instances, each with its own supply, in one transient:
*  (a) XA: VDDA ramps 0 -> vdd over 100 us, EN tied to VDDA through 1 kohm
*      (EN high throughout); "up" = 100 us.
*  (b) XB: VDDB at vdd from t = 0, EN low (power-down) until it steps to vdd
*      at 5 us through 1 kohm with a 1 ns edge; "up" = the EN edge.
* Figure: iref_err_pct = worst of (a), (b) of |I(up + 3 us) - I(up + 23 us)| /
* I(up + 23 us) * 100, I = the IBP_IF1 current into its NMOS diode; a start
* whose final current stays under 1 uA prints 100. ready_us = EN (b) at vdd/2
* to READY (b) at vdd/2. iref_ua = IBP_IF1 current (b) at the end, in uA.
* Loads: the next stages' bias devices (kit devices): a PMOS diode to VDD on
* IBN_LNA (8/1 um, the unit of the lna bias diode), an NMOS diode (5/1 um) to
* VSS on each IBP_*; ENI, ENB and READY carry stand-in capacitances for the
* switch gates they drive.

.csparam vddc = {vdd}

* ---- case (a): supply ramp, EN high
VDDA vdda 0 pwl(0 0 100u {vdd})
RENA vdda ena 1k
XA vdda 0 ena enia enba readya ibna ip1a ip2a ip3a ip4a ip5a iref
VMNA vdda lna 0
XLNA ibna ibna lna lna sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
VMPA ip1a l1a 0
XL1A l1a l1a 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XL2A ip2a ip2a 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XL3A ip3a ip3a 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XL4A ip4a ip4a 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XL5A ip5a ip5a 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
CENIA enia 0 200f
CENBA enba 0 200f
CRDYA readya 0 20f

* ---- case (b): supply up, EN stepped at 5 us with a 1 ns edge
VDDB vddb 0 {vdd}
VENB enpb 0 pulse(0 {vdd} 5u 1n 1n 200u 400u)
RENB enpb enb 1k
XB vddb 0 enb enib enbb readyb ibnb ip1b ip2b ip3b ip4b ip5b iref
VMNB vddb lnb 0
XLNB ibnb ibnb lnb lnb sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
VMPB ip1b l1b 0
XL1B l1b l1b 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XL2B ip2b ip2b 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XL3B ip3b ip3b 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XL4B ip4b ip4b 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XL5B ip5b ip5b 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
CENIB enib 0 200f
CENBB enbb 0 200f
CRDYB readyb 0 20f

* gear: the trapezoidal rule rings in the ammeter currents at the 0.3 % level
* (seen at tt while the bench was written), gear does not
.option reltol=1e-4 method=gear
.control
save i(vmpa) i(vmpb) v(enb) v(readyb)
tran 10n 124u

let half = vddc / 2
* sentinels: a meas that fails leaves these in place, and they are checked
* (currents: -1e30, far from any leakage; times: -1)
let ia3 = -1e30
let iaf = -1e30
let ib3 = -1e30
let ibf = -1e30
let ten = -1
let trdy = -1
meas tran ia3 find i(vmpa) at=103u
meas tran iaf find i(vmpa) at=123u
meas tran ib3 find i(vmpb) at=8u
meas tran ibf find i(vmpb) at=28u
meas tran ten when v(enb)=$&half rise=1
meas tran trdy when v(readyb)=$&half rise=1

let ok = 1
if ia3 < -1e29
  let ok = 0
end
if iaf < -1e29
  let ok = 0
end
if ib3 < -1e29
  let ok = 0
end
if ibf < -1e29
  let ok = 0
end
if ok = 0
  echo "startup: a current measure failed (sentinel left)"
end

* case errors; a final current under 1 uA counts as a failed start (100 %)
let erra = 100
if iaf >= 1u
  let erra = abs(ia3 - iaf) / iaf * 100
end
let errb = 100
if ibf >= 1u
  let errb = abs(ib3 - ibf) / ibf * 100
end
let err = erra
if errb > erra
  let err = errb
end
if ok = 0
  let err = 100
end

* ready delay; a READY that never rises (sentinel) prints 1000
let rdy = 1000
if trdy > 0
  if ten > 0
    let rdy = (trdy - ten) * 1e6
  end
end
if trdy <= 0
  echo "startup: READY (b) never crossed vdd/2"
end
let iua = ibf * 1e6

echo "startup case a (ramp): err $&erra %"
echo "startup case b (EN step): err $&errb %"
echo "iref_err_pct = $&err"
echo "ready_us = $&rdy"
echo "iref_ua = $&iua"
.endc
.end
