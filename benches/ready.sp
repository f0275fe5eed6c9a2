ready: iref's READY timer alone on an enable step, a short run for the timer's corners and mismatch
* The cell iref with the startup bench's loads (an NMOS diode 5/1 um on each
* IBP_*, a PMOS diode 8/1 um on IBN_LNA, 200 fF on ENI and ENB, 20 fF on READY),
* VDD up from t = 0, EN stepped at 0.1 us with a 1 ns edge through 1 kohm.
* Figures (times from EN at vdd/2):
*  ready_us  to READY at vdd/2 (as bench startup's ready_us)
*  tf_us     to ARM at vdd/2: the supply-good and settle-filter delay tf
*  trc_us    ARM to READY: the ratiometric RC discharge t
* A measure that fails prints 1000 (fails every row on it).
vdd   vdd 0 {vdd}
ven   enp 0 pwl(0 0 100n 0 101n {vdd})
ren   enp en 1k
xb    vdd 0 en eni enb ready ibn ip1 ip2 ip3 ip4 ip5 iref
xln   ibn ibn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xl1   ip1 ip1 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xl2   ip2 ip2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xl3   ip3 ip3 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xl4   ip4 ip4 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xl5   ip5 ip5 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
ceni  eni 0 200f
cenb  enb 0 200f
crdy  ready 0 20f

.csparam vddc = {vdd}
.option reltol=1e-4 method=gear
.control
save v(en) v(ready) v(xb.arm)
tran 2n 4u 0 5n
let half = vddc / 2
let ten = -1
let tarm = -1
let trdy = -1
meas tran ten when v(en)=$&half rise=1
meas tran tarm when v(xb.arm)=$&half rise=1
meas tran trdy when v(ready)=$&half rise=1
let ready_us = 1000
let tf_us = 1000
let trc_us = 1000
if ten > 0
  if trdy > 0
    let ready_us = (trdy - ten)*1e6
  end
  if tarm > 0
    let tf_us = (tarm - ten)*1e6
  end
end
if tarm > 0
  if trdy > 0
    let trc_us = (trdy - tarm)*1e6
  end
end
echo "ready_us = $&ready_us"
echo "tf_us = $&tf_us"
echo "trc_us = $&trc_us"
.endc
.end
