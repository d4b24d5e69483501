* Sulith loop-gain block run: receptor 0's Ct stepped at 100 pA, LG = -beta dVO/dVFB
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice {process}
.include ../../spice/receptor.sp
.include ../../spice/bias.sp
.include ../../spice/slowbias.sp
.include ../../spice/core.sp
.include ../photodiode.sp
.temp {temp}
.option gmin={gmin} abstol=1e-15 chgtol=1e-18 method=gear

vdd VDD 0 {vdd}
vte TE 0 0
* 100 pA on every receptor, the test legs' current
vl LIGHT 0 0.1
.include core_rig.sp

* beta is Cf over the whole MIM capacitance on VFB
.csparam beta={8/89}
.control
set num_threads=1
* Ct of receptor 0 is stepped by 0.4 V at 0.3 s, after the core has settled
alter @vc0[pwl] = [ 0 0 0.3 0 0.3001 0.4 ]
tran 100u 0.301 0 100u
meas tran vo_before find v(vo0) at=0.2999
meas tran vo_after find v(vo0) at=0.30095
meas tran fb_before find v(xcore.xr0.vfb) at=0.2999
meas tran fb_after find v(xcore.xr0.vfb) at=0.30095
let step_mv = 1e3*(vo_after-vo_before)
let loop_gain = -beta*(vo_after-vo_before)/(fb_after-fb_before)
print step_mv
print loop_gain
.endc
.end
