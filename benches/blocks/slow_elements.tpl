* Sulith slow-element block run: conductance of Mad after a 70 mV step of VO up and down, and of the bias filter after a 10 mV step
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice {process}
.include ../../spice/receptor.sp
.include ../../spice/bias.sp
.include ../../spice/slowbias.sp
.include ../photodiode.sp
.temp {temp}
.option gmin={gmin} abstol=1e-16 method=gear
.param vdd={vdd}

vdd VDD 0 {vdd}
xref VDD 0 VNS slowbias

* ADAPTIVE ELEMENT
* Each VO is held by a source and stepped; VFB then relaxes through Mad onto Cf, Ca and Ct in
* parallel. The falling step forward-biases the VFB diffusion in the well on VO.
vvr VR 0 pwl(0 0.6 0.2 0.6 0.20001 0.67)
vvf VF 0 pwl(0 0.6 0.2 0.6 0.20001 0.53)
vvs VS 0 {vdd-0.65}
vvb VB 0 {vdd-0.65}
vvc VC 0 {vdd-0.77}
vct CTB 0 0
vl L 0 0.01
xpdr PDR 0 L photodiode
xpdf PDF 0 L photodiode
xrr VDD 0 PDR VR VS VB VC CTB VNS receptor
xrf VDD 0 PDF VF VS VB VC CTB VNS receptor

* BIAS FILTER
* VS is held by a source and stepped; VB relaxes through the filter onto Cb.
vfs FS 0 pwl(0 {vdd-0.65} 0.2 {vdd-0.65} 0.20001 {vdd-0.64})
vte TE 0 0
xb VDD 0 FS FB FC TE VNS bias

* Capacitances of the drawn MIMs at this corner
.csparam cvfb={sw_cap_mim_ca*89*pow(2.5+sw_cap_mim_dw*1e6, 2)+1e-15}
.csparam cf={sw_cap_mim_ca*8*pow(2.5+sw_cap_mim_dw*1e6, 2)}
.csparam cvb={sw_cap_mim_ca*pow(22+sw_cap_mim_dw*1e6, 2)+8e-15}

* tau_a is the closed-loop time constant Cf/g, where g is the chord conductance over the first
* e-fold of the 70 mV step: with VO held, VFB relaxes on the whole of cvfb instead.
.control
set num_threads=1
tran 1m 4.2 0 5m
let rise = v(vr)-v(xrr.vfb)
let fall = v(xrf.vfb)-v(vf)
let filter = v(fb)-v(fs)
meas tran rise0 find rise at=0.19
meas tran rise1 find rise at=0.2002
meas tran fall0 find fall at=0.19
meas tran fall1 find fall at=0.2002
let rise_efold = rise0+(rise1-rise0)/exp(1)
let fall_efold = fall0+(fall1-fall0)/exp(1)
meas tran t_rise when rise=rise_efold fall=1
meas tran t_fall when fall=fall_efold fall=1
meas tran f0 find filter at=0.19
meas tran fa find filter at=0.5
meas tran fb find filter at=3.2
let g_rise_ps = 1e12*cvfb/(t_rise-0.2)
let g_fall_ps = 1e12*cvfb/(t_fall-0.2)
let tau_a_rise_ms = 1e3*cf/(g_rise_ps*1e-12)
let tau_a_fall_ms = 1e3*cf/(g_fall_ps*1e-12)
let g_f_ps = 1e12*cvb*ln((fa-f0)/(fb-f0))/2.7
let tau_f_s = cvb/(g_f_ps*1e-12)
print g_rise_ps
print g_fall_ps
print tau_a_rise_ms
print tau_a_fall_ms
print g_f_ps
print tau_f_s
.endc
.end
