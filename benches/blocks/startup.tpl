* Sulith start-up block run: the core in the dark, supply ramped from every node at 0 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice {process}
.include ../../spice/receptor.sp
.include ../../spice/bias.sp
.include ../../spice/slowbias.sp
.include ../../spice/core.sp
.include ../photodiode.sp
.temp {temp}
.option gmin={gmin} abstol=1e-16 method=gear

vdd VDD 0 pwl(0 0 1m {vdd})
vte TE 0 0
* 1 fA of diode leakage on each photodiode
vl LIGHT 0 1e-6
.include core_rig.sp

* VO and VB after 1, 3 and 10 s, and the drift of VO over the last second
.control
set num_threads=1
tran 5m 10 0 10m uic
meas tran vo_1s find v(vo0) at=1
meas tran vo_3s find v(vo0) at=3
meas tran vo_9s find v(vo0) at=9
meas tran vo_10s find v(vo0) at=10
meas tran vb_10s find v(xcore.vb) at=10
meas tran vs_10s find v(xcore.vs) at=10
meas tran vns_10s find v(vns) at=10
meas tran supply avg i(vdd) from=9 to=10
let drift_mv_per_s = 1e3*(vo_10s-vo_9s)
let i_vdd_na = -1e9*supply
print drift_mv_per_s
print i_vdd_na
.endc
.end
