* Sulith idle bench: column supply current with TE low, 10 pA on every receptor
.include ../spice/column.sp
.include photodiode.sp
.include rig.sp

.param vdd=1.8
.param ibg=1e-11
vdd VDD 0 {vdd}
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

.control
tran 100u 30m
meas tran supply avg i(vdd) from=10m to=30m
let i_vdd_na = -supply*1e9
print i_vdd_na
.endc
.end
