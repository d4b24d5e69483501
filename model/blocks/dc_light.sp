* Sulith model block run: one receptor and the shared bias in a uniform light, DC
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/photodiode.sp

vdd VDD 0 {vdd}
vte TE 0 0
xref VDD 0 VNS slowbias
xb VDD 0 VS VB VC TE VNS bias

* RECEPTOR UNDER TEST
* The amplifier is supplied through an ammeter, and the sink on VS stands for the other seven
* receptors at the same light.
vamp VDD VDDR 0
xr VDDR 0 PD VO VS VB VC CTB VNS receptor
vct CTB 0 0
xpd PD 0 L photodiode
cvo VO 0 10f

* LIGHT
* 1 pA x 10^v(x) in every receptor
vx X 0 0
bl L 0 v=1e-3*pow(10, v(x))
bsink VS 0 i=@OTHERS@e-12*pow(10, v(x))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vx 0 5.25 0.25
wrdata dc_light.dat v(pd) v(xr.vfb) v(vo) v(vs) v(vb) i(vamp) v(xr.gad)
.endc
.end
