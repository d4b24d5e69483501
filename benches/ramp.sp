* Sulith ramp bench: supply ramp from every node at 0 V, 10 pA, outputs against their adapted levels at 3 s
.include ../spice/column.sp
.include photodiode.sp
.include rig.sp

.param vdd=1.8
.param ibg=1e-11
vdd VDD 0 dc {vdd} pwl(0 0 1m {vdd})
vte TEDRV 0 0
vsel SELDRV 0 0
vtstep TSTEPDRV 0 0
vl0 L0 0 {ibg*1e9}
vl1 L1 0 {ibg*1e9}
vl2 L2 0 {ibg*1e9}
vl3 L3 0 {ibg*1e9}
vl4 L4 0 {ibg*1e9}
vl5 L5 0 {ibg*1e9}
vl6 L6 0 {ibg*1e9}
vl7 L7 0 {ibg*1e9}

* The adapted levels come from the operating point at full supply. TMAX keeps the 3 s run short.
.control
op
let adapted = vector(8)
let adapted[0] = v(vo0)
let adapted[1] = v(vo1)
let adapted[2] = v(vo2)
let adapted[3] = v(vo3)
let adapted[4] = v(vo4)
let adapted[5] = v(vo5)
let adapted[6] = v(vo6)
let adapted[7] = v(vo7)
tran 1m 3 0 5m uic
meas tran end0 find v(vo0) at=3
meas tran end1 find v(vo1) at=3
meas tran end2 find v(vo2) at=3
meas tran end3 find v(vo3) at=3
meas tran end4 find v(vo4) at=3
meas tran end5 find v(vo5) at=3
meas tran end6 find v(vo6) at=3
meas tran end7 find v(vo7) at=3
let error_mv = 1e3*abs(end0-op1.adapted[0])
print error_mv
let error_mv = 1e3*abs(end1-op1.adapted[1])
print error_mv
let error_mv = 1e3*abs(end2-op1.adapted[2])
print error_mv
let error_mv = 1e3*abs(end3-op1.adapted[3])
print error_mv
let error_mv = 1e3*abs(end4-op1.adapted[4])
print error_mv
let error_mv = 1e3*abs(end5-op1.adapted[5])
print error_mv
let error_mv = 1e3*abs(end6-op1.adapted[6])
print error_mv
let error_mv = 1e3*abs(end7-op1.adapted[7])
print error_mv
.endc
.end
