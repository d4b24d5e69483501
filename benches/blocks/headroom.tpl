* Sulith headroom block run: adapted VO of the core against uniform light, with the headroom of Mn, Mp and Mfb
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice {process}
.include ../../spice/receptor.sp
.include ../../spice/bias.sp
.include ../../spice/slowbias.sp
.include ../../spice/core.sp
.include ../photodiode.sp
.temp {temp}
.option gmin={gmin} abstol=1e-16 method=gear

.param vdd={vdd}
.param light=0.01
vdd VDD 0 {vdd}
vte TE 0 0
vl LIGHT 0 {light}
.include core_rig.sp

* The reference and the slow nodes settle in a long transient at each light level. VO is also the
* Vds of Mn, vsd_mp is the Vsd of Mp and vsd_mpc that of its cascode, ib the amplifier current in
* nA, vs_pd the Vds of Mfb, gm_gds_mp the intrinsic gain of one Mp unit, vb_vs the offset of the
* bias filter and vsg_mb the Vsg of Mb, both in mV.
.control
set num_threads=1
alterparam light=0.01
reset
save all @m.xcore.xr0.xmn.msky130_fd_pr__nfet_01v8[id] @m.xcore.xr0.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xcore.xr0.xmp1.msky130_fd_pr__pfet_01v8_lvt[gds]
tran 1m 0.5 0 10m
let last = length(time)-1
let vo_10p = v(vo0)[last]
let vsd_mp_10p = v(xcore.xr0.xp)[last]-v(xcore.xr0.xq)[last]
let vsd_mpc_10p = v(xcore.xr0.xq)[last]-v(vo0)[last]
let amplifier = @m.xcore.xr0.xmn.msky130_fd_pr__nfet_01v8[id]
let ib_10p = 1e9*amplifier[last]
let vs_pd_10p = v(xcore.vs)[last]-v(pd0)[last]
let gm = @m.xcore.xr0.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm]
let gds = @m.xcore.xr0.xmp1.msky130_fd_pr__pfet_01v8_lvt[gds]
let gm_gds_mp_10p = gm[last]/gds[last]
let vb_vs_10p = 1e3*(v(xcore.vb)[last]-v(xcore.vs)[last])
let vsg_mb_10p = 1e3*(v(vdd)[last]-v(xcore.vs)[last])
print vo_10p
print vsd_mp_10p
print vsd_mpc_10p
print ib_10p
print vs_pd_10p
print gm_gds_mp_10p
print vb_vs_10p
print vsg_mb_10p
alterparam light=1
reset
save all @m.xcore.xr0.xmn.msky130_fd_pr__nfet_01v8[id] @m.xcore.xr0.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xcore.xr0.xmp1.msky130_fd_pr__pfet_01v8_lvt[gds]
tran 1m 0.5 0 10m
let last = length(time)-1
let vo_1n = v(vo0)[last]
let vsd_mp_1n = v(xcore.xr0.xp)[last]-v(xcore.xr0.xq)[last]
let vsd_mpc_1n = v(xcore.xr0.xq)[last]-v(vo0)[last]
let amplifier = @m.xcore.xr0.xmn.msky130_fd_pr__nfet_01v8[id]
let ib_1n = 1e9*amplifier[last]
let vs_pd_1n = v(xcore.vs)[last]-v(pd0)[last]
let gm = @m.xcore.xr0.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm]
let gds = @m.xcore.xr0.xmp1.msky130_fd_pr__pfet_01v8_lvt[gds]
let gm_gds_mp_1n = gm[last]/gds[last]
let vb_vs_1n = 1e3*(v(xcore.vb)[last]-v(xcore.vs)[last])
print vo_1n
print vsd_mp_1n
print vsd_mpc_1n
print ib_1n
print vs_pd_1n
print gm_gds_mp_1n
print vb_vs_1n
alterparam light=100
reset
save all @m.xcore.xr0.xmn.msky130_fd_pr__nfet_01v8[id] @m.xcore.xr0.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xcore.xr0.xmp1.msky130_fd_pr__pfet_01v8_lvt[gds]
tran 1m 0.5 0 10m
let last = length(time)-1
let vo_100n = v(vo0)[last]
let vsd_mp_100n = v(xcore.xr0.xp)[last]-v(xcore.xr0.xq)[last]
let vsd_mpc_100n = v(xcore.xr0.xq)[last]-v(vo0)[last]
let amplifier = @m.xcore.xr0.xmn.msky130_fd_pr__nfet_01v8[id]
let ib_100n = 1e9*amplifier[last]
let vs_pd_100n = v(xcore.vs)[last]-v(pd0)[last]
let gm = @m.xcore.xr0.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm]
let gds = @m.xcore.xr0.xmp1.msky130_fd_pr__pfet_01v8_lvt[gds]
let gm_gds_mp_100n = gm[last]/gds[last]
let vb_vs_100n = 1e3*(v(xcore.vb)[last]-v(xcore.vs)[last])
print vo_100n
print vsd_mp_100n
print vsd_mpc_100n
print ib_100n
print vs_pd_100n
print gm_gds_mp_100n
print vb_vs_100n
alterparam light=120
reset
save all @m.xcore.xr0.xmn.msky130_fd_pr__nfet_01v8[id] @m.xcore.xr0.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xcore.xr0.xmp1.msky130_fd_pr__pfet_01v8_lvt[gds]
tran 1m 0.5 0 10m
let last = length(time)-1
let vo_120n = v(vo0)[last]
let vsd_mp_120n = v(xcore.xr0.xp)[last]-v(xcore.xr0.xq)[last]
let vsd_mpc_120n = v(xcore.xr0.xq)[last]-v(vo0)[last]
let amplifier = @m.xcore.xr0.xmn.msky130_fd_pr__nfet_01v8[id]
let ib_120n = 1e9*amplifier[last]
let vs_pd_120n = v(xcore.vs)[last]-v(pd0)[last]
let gm = @m.xcore.xr0.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm]
let gds = @m.xcore.xr0.xmp1.msky130_fd_pr__pfet_01v8_lvt[gds]
let gm_gds_mp_120n = gm[last]/gds[last]
let vb_vs_120n = 1e3*(v(xcore.vb)[last]-v(xcore.vs)[last])
print vo_120n
print vsd_mp_120n
print vsd_mpc_120n
print ib_120n
print vs_pd_120n
print gm_gds_mp_120n
print vb_vs_120n
.endc
.end
