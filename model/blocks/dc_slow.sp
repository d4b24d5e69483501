* Sulith model block run: current through the adaptive element and through the bias filter, DC
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/photodiode.sp

vdd VDD 0 {vdd}
vte TE 0 0
xref VDD 0 VNS slowbias

* ADAPTIVE ELEMENT
* VO at its 10 pA level and VFB held through the receptor's inner node
xb VDD 0 VS VB VC TE VNS bias
* the other seven receptors at 10 pA
bsink VS 0 i=@SINK@
vvo VO 0 @VO@
xr VDD 0 PD VO VS VB VC CTB VNS receptor
vfb xr.vfb 0 @VO@
vct CTB 0 0
vl L 0 0.01
xpd PD 0 L photodiode

* BIAS FILTER
* VS at its 10 pA level and VB held
vfs FS 0 @VS@
vfbias FB 0 @VS@
xf VDD 0 FS FB FC TE VNS bias

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vfb @VFB_FROM@ @VFB_TO@ 2m
wrdata dc_adaptive.dat i(vfb)
dc vfbias @VB_FROM@ @VB_TO@ 2m
wrdata dc_filter.dat i(vfbias)
.endc
.end
