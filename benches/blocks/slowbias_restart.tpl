* Sulith slowbias block run: start-up from a supply ramp and restart from a dead state with the supply up
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice {process}
.include ../../spice/slowbias.sp
.temp {temp}
.option gmin={gmin} abstol=1e-16 method=gear
.param vdd={vdd}

* SUPPLY RAMP
vramp ramp_supply 0 pwl(0 0 1m {vdd})
rramp ramp_supply ramp_vdd 10
xramp ramp_vdd 0 vns_ramp slowbias
vunit unit_drain 0 {vdd/2}
xmunit unit_drain vns_ramp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* zero-bias current of one output diode, against which the core's running current is compared
vzero zero_drain 0 {vdd/2}
xmzero zero_drain 0 0 0 sky130_fd_pr__nfet_01v8 w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58

* DEAD STATE
* The supply is up from the start. VNS is at VSS and every node of the self-cascode pair and the
* PTAT pair at VDD, where they sit without current. The start-up's nodes start at their running levels.
vdd dead_supply 0 {vdd}
rdead dead_supply dead_vdd 10
xdead dead_vdd 0 vns_dead slowbias
xmunit_dead dead_drain vns_dead 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vunit_dead dead_drain 0 {vdd/2}
.ic v(dead_vdd)={vdd} v(vns_dead)=0 v(xdead.running)={vdd} v(xdead.start)=0 v(xdead.scm_gate)={vdd} v(xdead.scm_mid)={vdd} v(xdead.ptat_gate)={vdd} v(xdead.bottom1)={vdd}
.ic v(xdead.bottom2)={vdd} v(xdead.bottom3)={vdd} v(xdead.bottom4)={vdd} v(xdead.bottom5)={vdd} v(xdead.top1)={vdd} v(xdead.top2)={vdd}
.ic v(xdead.top3)={vdd} v(xdead.top4)={vdd} v(xdead.top5)={vdd} v(xdead.xbottom0.n1)={vdd} v(xdead.xbottom0.n2)={vdd} v(xdead.xbottom0.n3)={vdd}
.ic v(xdead.xbottom0.n4)={vdd} v(xdead.xbottom0.n5)={vdd} v(xdead.xbottom0.n6)={vdd} v(xdead.xbottom0.n7)={vdd} v(xdead.xbottom1.n1)={vdd} v(xdead.xbottom1.n2)={vdd}
.ic v(xdead.xbottom1.n3)={vdd} v(xdead.xbottom1.n4)={vdd} v(xdead.xbottom1.n5)={vdd} v(xdead.xbottom1.n6)={vdd} v(xdead.xbottom1.n7)={vdd} v(xdead.xbottom2.n1)={vdd}
.ic v(xdead.xbottom2.n2)={vdd} v(xdead.xbottom2.n3)={vdd} v(xdead.xbottom2.n4)={vdd} v(xdead.xbottom2.n5)={vdd} v(xdead.xbottom2.n6)={vdd} v(xdead.xbottom2.n7)={vdd}
.ic v(xdead.xbottom3.n1)={vdd} v(xdead.xbottom3.n2)={vdd} v(xdead.xbottom3.n3)={vdd} v(xdead.xbottom3.n4)={vdd} v(xdead.xbottom3.n5)={vdd} v(xdead.xbottom3.n6)={vdd}
.ic v(xdead.xbottom3.n7)={vdd} v(xdead.xbottom4.n1)={vdd} v(xdead.xbottom4.n2)={vdd} v(xdead.xbottom4.n3)={vdd} v(xdead.xbottom4.n4)={vdd} v(xdead.xbottom4.n5)={vdd}
.ic v(xdead.xbottom4.n6)={vdd} v(xdead.xbottom4.n7)={vdd} v(xdead.xbottom5.n1)={vdd} v(xdead.xbottom5.n2)={vdd} v(xdead.xbottom5.n3)={vdd} v(xdead.xbottom5.n4)={vdd}
.ic v(xdead.xbottom5.n5)={vdd} v(xdead.xbottom5.n6)={vdd} v(xdead.xbottom5.n7)={vdd} v(xdead.xtop0.n1)={vdd} v(xdead.xtop0.n2)={vdd} v(xdead.xtop0.n3)={vdd}
.ic v(xdead.xtop0.n4)={vdd} v(xdead.xtop0.n5)={vdd} v(xdead.xtop0.n6)={vdd} v(xdead.xtop0.n7)={vdd} v(xdead.xtop1.n1)={vdd} v(xdead.xtop1.n2)={vdd}
.ic v(xdead.xtop1.n3)={vdd} v(xdead.xtop1.n4)={vdd} v(xdead.xtop1.n5)={vdd} v(xdead.xtop1.n6)={vdd} v(xdead.xtop1.n7)={vdd} v(xdead.xtop2.n1)={vdd}
.ic v(xdead.xtop2.n2)={vdd} v(xdead.xtop2.n3)={vdd} v(xdead.xtop2.n4)={vdd} v(xdead.xtop2.n5)={vdd} v(xdead.xtop2.n6)={vdd} v(xdead.xtop2.n7)={vdd}
.ic v(xdead.xtop3.n1)={vdd} v(xdead.xtop3.n2)={vdd} v(xdead.xtop3.n3)={vdd} v(xdead.xtop3.n4)={vdd} v(xdead.xtop3.n5)={vdd} v(xdead.xtop3.n6)={vdd}
.ic v(xdead.xtop3.n7)={vdd} v(xdead.xtop4.n1)={vdd} v(xdead.xtop4.n2)={vdd} v(xdead.xtop4.n3)={vdd} v(xdead.xtop4.n4)={vdd} v(xdead.xtop4.n5)={vdd}
.ic v(xdead.xtop4.n6)={vdd} v(xdead.xtop4.n7)={vdd} v(xdead.xtop5.n1)={vdd} v(xdead.xtop5.n2)={vdd} v(xdead.xtop5.n3)={vdd} v(xdead.xtop5.n4)={vdd}
.ic v(xdead.xtop5.n5)={vdd} v(xdead.xtop5.n6)={vdd} v(xdead.xtop5.n7)={vdd}

* Both start times run until VNS last lies outside 5% of the ramped core's final value; 3000 ms
* means that the core had not started by the end of the run.
.control
set num_threads=1
tran 1m 3 0 2m uic
meas tran supply_end avg i(vramp) from=2.5 to=3
meas tran unit_end find i(vunit) at=3
meas tran zero_end find i(vzero) at=3
meas tran vns_run find v(vns_ramp) at=3
meas tran start_end find v(xramp.running) at=3
let ramp_outside = abs(v(vns_ramp) - vns_run) gt 0.05 * vns_run
let dead_outside = abs(v(vns_dead) - vns_run) gt 0.05 * vns_run
let i_unit_pa = -unit_end * 1e12
let i_vdd_pa = -supply_end * 1e12
let run_over_zero_bias = unit_end * 48 / 0.42 / zero_end
let t_ramp_ms = 1e3 * vecmax(time * ramp_outside)
let t_restart_ms = 1e3 * vecmax(time * dead_outside)
print i_unit_pa
print i_vdd_pa
print run_over_zero_bias
print t_ramp_ms
let start_drop_mv = 1e3 * ({vdd} - start_end)
print start_drop_mv
print t_restart_ms
.endc
.end
