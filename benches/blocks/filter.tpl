* Sulith bias filter block run: VB kicked through a small capacitor in the core at 10 pA, and its decay onto VS
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice {process}
.include ../../spice/receptor.sp
.include ../../spice/bias.sp
.include ../../spice/slowbias.sp
.include ../../spice/core.sp
.include ../photodiode.sp
.temp {temp}
.option gmin={gmin} abstol=1e-16 method=gear

vdd VDD 0 {vdd}
vte TE 0 0
vl LIGHT 0 0.01
.include core_rig.sp

* KICK
* A 1 V edge through 34 fF lifts VB by about 14 mV. tau_f is read between 0.8 and 1.6 s after it,
* with every Mp gate on VB.
vkick KICK 0 pwl(0 0 0.3 0 0.3001 1)
xkick KICK xcore.VB sky130_fd_pr__cap_mim_m3_1 w=4 l=4

.control
set num_threads=1
save v(xcore.vb) v(xcore.vs)
tran 2m 3.3 0 5m
let filter = v(xcore.vb)-v(xcore.vs)
meas tran before find filter at=0.29
meas tran kicked find filter at=0.35
meas tran early find filter at=1.1
meas tran late find filter at=1.9
let offset_mv = 1e3*before
let kick_mv = 1e3*(kicked-before)
let tau_f_s = 0.8/ln((early-before)/(late-before))
print offset_mv
print kick_mv
print tau_f_s
.endc
.end
