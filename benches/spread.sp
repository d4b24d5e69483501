* Sulith spread bench: adapted outputs of eight receptors at 10 pA, one mismatch sample a run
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
tran 100u 20m
let outputs = vector(8)
let outputs[0] = v(vo0)[length(time)-1]
let outputs[1] = v(vo1)[length(time)-1]
let outputs[2] = v(vo2)[length(time)-1]
let outputs[3] = v(vo3)[length(time)-1]
let outputs[4] = v(vo4)[length(time)-1]
let outputs[5] = v(vo5)[length(time)-1]
let outputs[6] = v(vo6)[length(time)-1]
let outputs[7] = v(vo7)[length(time)-1]
let deviation = outputs-mean(outputs)
let sigma_mv = 1e3*sqrt(mean(deviation*deviation)*8/7)
print sigma_mv
.endc
.end
