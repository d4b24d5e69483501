* Sulith model block run: the adaptive element's gate replica, its gate node driven about its 10 pA level, DC
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/photodiode.sp

vdd VDD 0 {vdd}
vte TE 0 0
xref VDD 0 VNS slowbias
xb VDD 0 VS VB VC TE VNS bias
* the other seven receptors at 10 pA
bsink VS 0 i=@SINK@

* RECEPTOR UNDER TEST
* VO and VFB are held at the 10 pA level, and the source on GAD takes what the replica gives
* beyond its sink.
vvo VO 0 @VO@
xr VDD 0 PD VO VS VB VC CTB VNS receptor
vfb xr.vfb 0 @VO@
vgad xr.gad 0 @GAD@
vct CTB 0 0
vl L 0 0.01
xpd PD 0 L photodiode

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vgad @GAD_FROM@ @GAD_TO@ 1m
wrdata dc_replica.dat i(vgad)
.endc
.end
