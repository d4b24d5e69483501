* Sulith slowbias block run: restart from a dead state with the supply up, unit sink current, supply current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice {process}
.include ../../spice/slowbias.sp
.temp {temp}
.option gmin={gmin} abstol=1e-16 method=gear
.param vdd={vdd}

* SUPPLY
vdd supply 0 {vdd}
rsupply supply vdd 10

xref vdd 0 vns slowbias

* SINKS ON VNS
* a unit sink, and one copy of the output diode at zero gate bias for the core's own dead-state current
vunit unit_drain 0 {vdd/2}
xmunit unit_drain vns 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vzero zero_drain 0 {vdd/2}
xmzero zero_drain 0 0 0 sky130_fd_pr__nfet_01v8 w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58

* DEAD STATE
* VNS at VSS and every node of the self-cascode pair and the PTAT pair at VDD, where they sit with no
* current. The start-up's own node starts at its running level.
.ic v(vns)=0 v(xref.start_gate)={vdd} v(xref.scm_gate)={vdd} v(xref.scm_mid)={vdd} v(xref.ptat_gate)={vdd} v(xref.bottom1)={vdd}
.ic v(xref.bottom2)={vdd} v(xref.bottom3)={vdd} v(xref.bottom4)={vdd} v(xref.bottom5)={vdd} v(xref.top1)={vdd} v(xref.top2)={vdd}
.ic v(xref.top3)={vdd} v(xref.top4)={vdd} v(xref.top5)={vdd} v(xref.xbottom0.n1)={vdd} v(xref.xbottom0.n2)={vdd} v(xref.xbottom0.n3)={vdd}
.ic v(xref.xbottom0.n4)={vdd} v(xref.xbottom0.n5)={vdd} v(xref.xbottom0.n6)={vdd} v(xref.xbottom0.n7)={vdd} v(xref.xbottom1.n1)={vdd} v(xref.xbottom1.n2)={vdd}
.ic v(xref.xbottom1.n3)={vdd} v(xref.xbottom1.n4)={vdd} v(xref.xbottom1.n5)={vdd} v(xref.xbottom1.n6)={vdd} v(xref.xbottom1.n7)={vdd} v(xref.xbottom2.n1)={vdd}
.ic v(xref.xbottom2.n2)={vdd} v(xref.xbottom2.n3)={vdd} v(xref.xbottom2.n4)={vdd} v(xref.xbottom2.n5)={vdd} v(xref.xbottom2.n6)={vdd} v(xref.xbottom2.n7)={vdd}
.ic v(xref.xbottom3.n1)={vdd} v(xref.xbottom3.n2)={vdd} v(xref.xbottom3.n3)={vdd} v(xref.xbottom3.n4)={vdd} v(xref.xbottom3.n5)={vdd} v(xref.xbottom3.n6)={vdd}
.ic v(xref.xbottom3.n7)={vdd} v(xref.xbottom4.n1)={vdd} v(xref.xbottom4.n2)={vdd} v(xref.xbottom4.n3)={vdd} v(xref.xbottom4.n4)={vdd} v(xref.xbottom4.n5)={vdd}
.ic v(xref.xbottom4.n6)={vdd} v(xref.xbottom4.n7)={vdd} v(xref.xbottom5.n1)={vdd} v(xref.xbottom5.n2)={vdd} v(xref.xbottom5.n3)={vdd} v(xref.xbottom5.n4)={vdd}
.ic v(xref.xbottom5.n5)={vdd} v(xref.xbottom5.n6)={vdd} v(xref.xbottom5.n7)={vdd} v(xref.xtop0.n1)={vdd} v(xref.xtop0.n2)={vdd} v(xref.xtop0.n3)={vdd}
.ic v(xref.xtop0.n4)={vdd} v(xref.xtop0.n5)={vdd} v(xref.xtop0.n6)={vdd} v(xref.xtop0.n7)={vdd} v(xref.xtop1.n1)={vdd} v(xref.xtop1.n2)={vdd}
.ic v(xref.xtop1.n3)={vdd} v(xref.xtop1.n4)={vdd} v(xref.xtop1.n5)={vdd} v(xref.xtop1.n6)={vdd} v(xref.xtop1.n7)={vdd} v(xref.xtop2.n1)={vdd}
.ic v(xref.xtop2.n2)={vdd} v(xref.xtop2.n3)={vdd} v(xref.xtop2.n4)={vdd} v(xref.xtop2.n5)={vdd} v(xref.xtop2.n6)={vdd} v(xref.xtop2.n7)={vdd}
.ic v(xref.xtop3.n1)={vdd} v(xref.xtop3.n2)={vdd} v(xref.xtop3.n3)={vdd} v(xref.xtop3.n4)={vdd} v(xref.xtop3.n5)={vdd} v(xref.xtop3.n6)={vdd}
.ic v(xref.xtop3.n7)={vdd} v(xref.xtop4.n1)={vdd} v(xref.xtop4.n2)={vdd} v(xref.xtop4.n3)={vdd} v(xref.xtop4.n4)={vdd} v(xref.xtop4.n5)={vdd}
.ic v(xref.xtop4.n6)={vdd} v(xref.xtop4.n7)={vdd} v(xref.xtop5.n1)={vdd} v(xref.xtop5.n2)={vdd} v(xref.xtop5.n3)={vdd} v(xref.xtop5.n4)={vdd}
.ic v(xref.xtop5.n5)={vdd} v(xref.xtop5.n6)={vdd} v(xref.xtop5.n7)={vdd}

* The restart time runs from t=0 until VNS stays within 5% of its final value.
.control
set num_threads=1
tran 1m 3 0 2m uic
meas tran supply_end avg i(vdd) from=2.5 to=3
meas tran unit_end find i(vunit) at=3
meas tran zero_end find i(vzero) at=3
meas tran vns_end find v(vns) at=3
let outside = abs(v(vns) - vns_end) gt 0.05 * vns_end
let last_outside = vecmax(time * outside)
let i_unit_pa = -unit_end * 1e12
let i_vdd_pa = -supply_end * 1e12
let i_dead_ratio = unit_end * 114.3 / zero_end
let t_restart_ms = last_outside * 1e3
print vns_end
print i_unit_pa
print i_vdd_pa
print i_dead_ratio
print t_restart_ms
.endc
.end
