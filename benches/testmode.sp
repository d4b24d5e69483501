* Sulith testmode bench: test steps through mux and buffer with the photodiodes dark
.include ../spice/core.sp
.include ../spice/column.sp
.include photodiode.sp
.include rig.sp

.param vdd=1.8
.param tstep=0.4
vdd VDD 0 {vdd}

* LIGHT
* dark, apart from 1 fA of diode leakage
vl0 L0 0 1e-6
vl1 L1 0 1e-6
vl2 L2 0 1e-6
vl3 L3 0 1e-6
vl4 L4 0 1e-6
vl5 L5 0 1e-6
vl6 L6 0 1e-6
vl7 L7 0 1e-6

* TESTER
* TE rises at 1 ms and the tester waits 100 ms. Receptor k gets its TSTEP step at 101 + 3k ms, read
* 0.5 ms later, TSTEP falls 1 ms after the step, and SEL pulses 1 ms after that.
vte TEDRV 0 pwl(0 0 1m 0 1.000001m {vdd})
vtstep TSTEPDRV 0 pwl(0 0 101m 0 101.0001m {tstep} 102m {tstep} 102.0001m 0 104m 0 104.0001m {tstep} 105m {tstep} 105.0001m 0 107m 0 107.0001m {tstep} 108m {tstep} 108.0001m 0 110m 0 110.0001m {tstep} 111m {tstep} 111.0001m 0 113m 0 113.0001m {tstep} 114m {tstep} 114.0001m 0 116m 0 116.0001m {tstep} 117m {tstep} 117.0001m 0 119m 0 119.0001m {tstep} 120m {tstep} 120.0001m 0 122m 0 122.0001m {tstep} 123m {tstep} 123.0001m 0)
vsel SELDRV 0 pwl(0 0 103m 0 103.000001m {vdd} 103.00005m {vdd} 103.000051m 0 106m 0 106.000001m {vdd} 106.00005m {vdd} 106.000051m 0 109m 0 109.000001m {vdd} 109.00005m {vdd} 109.000051m 0 112m 0 112.000001m {vdd} 112.00005m {vdd} 112.000051m 0 115m 0 115.000001m {vdd} 115.00005m {vdd} 115.000051m 0 118m 0 118.000001m {vdd} 118.00005m {vdd} 118.000051m 0 121m 0 121.000001m {vdd} 121.00005m {vdd} 121.000051m 0 124m 0 124.000001m {vdd} 124.00005m {vdd} 124.000051m 0)

* Ct over Cf of the drawn capacitors at this corner, both MIM units, so the area offset dw counts.
* beta is Cf over the whole capacitance on VFB, MIM only.
.csparam ctcf={pow(2.5+sw_cap_mim_dw*1e6, 2)/pow(7+sw_cap_mim_dw*1e6, 2)}
.csparam beta={pow(7+sw_cap_mim_dw*1e6, 2)/(12*pow(7+sw_cap_mim_dw*1e6, 2)+pow(2.5+sw_cap_mim_dw*1e6, 2))}
.csparam swing={tstep}
.control
tran 10u 125m 0 50u
meas tran before0 find v(aout) at=101m
meas tran after0 find v(aout) at=101.5m
meas tran before1 find v(aout) at=104m
meas tran after1 find v(aout) at=104.5m
meas tran before2 find v(aout) at=107m
meas tran after2 find v(aout) at=107.5m
meas tran before3 find v(aout) at=110m
meas tran after3 find v(aout) at=110.5m
meas tran before4 find v(aout) at=113m
meas tran after4 find v(aout) at=113.5m
meas tran before5 find v(aout) at=116m
meas tran after5 find v(aout) at=116.5m
meas tran before6 find v(aout) at=119m
meas tran after6 find v(aout) at=119.5m
meas tran before7 find v(aout) at=122m
meas tran after7 find v(aout) at=122.5m

* LOOP GAIN
* The loop holds PD at kappa times VFB, so LG = A kappa beta = -beta dVO/dVFB. It is read just before
* TSTEP falls, where the loop has settled.
meas tran vo_before0 find v(vo0) at=101m
meas tran vo_after0 find v(vo0) at=101.95m
meas tran fb_before0 find v(xdut.xcore.xr0.vfb) at=101m
meas tran fb_after0 find v(xdut.xcore.xr0.vfb) at=101.95m
meas tran vo_before1 find v(vo1) at=104m
meas tran vo_after1 find v(vo1) at=104.95m
meas tran fb_before1 find v(xdut.xcore.xr1.vfb) at=104m
meas tran fb_after1 find v(xdut.xcore.xr1.vfb) at=104.95m
meas tran vo_before2 find v(vo2) at=107m
meas tran vo_after2 find v(vo2) at=107.95m
meas tran fb_before2 find v(xdut.xcore.xr2.vfb) at=107m
meas tran fb_after2 find v(xdut.xcore.xr2.vfb) at=107.95m
meas tran vo_before3 find v(vo3) at=110m
meas tran vo_after3 find v(vo3) at=110.95m
meas tran fb_before3 find v(xdut.xcore.xr3.vfb) at=110m
meas tran fb_after3 find v(xdut.xcore.xr3.vfb) at=110.95m
meas tran vo_before4 find v(vo4) at=113m
meas tran vo_after4 find v(vo4) at=113.95m
meas tran fb_before4 find v(xdut.xcore.xr4.vfb) at=113m
meas tran fb_after4 find v(xdut.xcore.xr4.vfb) at=113.95m
meas tran vo_before5 find v(vo5) at=116m
meas tran vo_after5 find v(vo5) at=116.95m
meas tran fb_before5 find v(xdut.xcore.xr5.vfb) at=116m
meas tran fb_after5 find v(xdut.xcore.xr5.vfb) at=116.95m
meas tran vo_before6 find v(vo6) at=119m
meas tran vo_after6 find v(vo6) at=119.95m
meas tran fb_before6 find v(xdut.xcore.xr6.vfb) at=119m
meas tran fb_after6 find v(xdut.xcore.xr6.vfb) at=119.95m
meas tran vo_before7 find v(vo7) at=122m
meas tran vo_after7 find v(vo7) at=122.95m
meas tran fb_before7 find v(xdut.xcore.xr7.vfb) at=122m
meas tran fb_after7 find v(xdut.xcore.xr7.vfb) at=122.95m

let step_error_pct = 100*abs((after0-before0)/(-ctcf*swing)-1)
print step_error_pct
let step_error_pct = 100*abs((after1-before1)/(-ctcf*swing)-1)
print step_error_pct
let step_error_pct = 100*abs((after2-before2)/(-ctcf*swing)-1)
print step_error_pct
let step_error_pct = 100*abs((after3-before3)/(-ctcf*swing)-1)
print step_error_pct
let step_error_pct = 100*abs((after4-before4)/(-ctcf*swing)-1)
print step_error_pct
let step_error_pct = 100*abs((after5-before5)/(-ctcf*swing)-1)
print step_error_pct
let step_error_pct = 100*abs((after6-before6)/(-ctcf*swing)-1)
print step_error_pct
let step_error_pct = 100*abs((after7-before7)/(-ctcf*swing)-1)
print step_error_pct
let loop_gain = -beta*(vo_after0-vo_before0)/(fb_after0-fb_before0)
print loop_gain
let loop_gain = -beta*(vo_after1-vo_before1)/(fb_after1-fb_before1)
print loop_gain
let loop_gain = -beta*(vo_after2-vo_before2)/(fb_after2-fb_before2)
print loop_gain
let loop_gain = -beta*(vo_after3-vo_before3)/(fb_after3-fb_before3)
print loop_gain
let loop_gain = -beta*(vo_after4-vo_before4)/(fb_after4-fb_before4)
print loop_gain
let loop_gain = -beta*(vo_after5-vo_before5)/(fb_after5-fb_before5)
print loop_gain
let loop_gain = -beta*(vo_after6-vo_before6)/(fb_after6-fb_before6)
print loop_gain
let loop_gain = -beta*(vo_after7-vo_before7)/(fb_after7-fb_before7)
print loop_gain
.endc
.end
