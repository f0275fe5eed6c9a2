pdown: supply current in power-down
* The whole wurx with EN low, the LO static (both phases low), code 15 (every
* trim leg selected), ITEST tied to VDD. idd_ua: mean of VDD and ITEST current
* over the last 1 us of a 2 us transient (a transient, not an operating point,
* so that no latch is left metastable).
.include ../cells/wurx.spice

vdd   vdd 0 {vdd}
vmi   vdd itest 0
ven   en 0 0
vt3   trim3 0 {vdd}
vt2   trim2 0 {vdd}
vt1   trim1 0 {vdd}
vt0   trim0 0 {vdd}
rlop  lop 0 50
rlon  lon 0 50
rrf   rfin 0 50
xdut  vdd 0 itest rfin lop lon en trim3 trim2 trim1 trim0 flag vssd wurx
cfl   flag 0 50f

.save i(vdd) v(flag)
.tran 1n 2u

.control
run
meas tran iavg avg i(vdd) from=1u to=2u
let idd_ua = -1e6*iavg
print idd_ua
.endc
.end
