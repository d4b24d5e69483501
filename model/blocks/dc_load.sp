* Sulith model block run: the amplifier's load against its headroom below VDD at 10 pA, DC
.include @HEADER@
.include @NETLIST@

vdd VDD 0 {vdd}
vte TE 0 0
xref VDD 0 VNS slowbias
xb VDD 0 VS VBX VC TE VNS bias
* the other seven receptors at 10 pA
bsink VS 0 i=@SINK@

* RECEPTOR UNDER TEST
* VB, VFB and PD are held at their levels in the uniform 10 pA scene and VO is driven up to VDD.
* Only the load draws from the receptor's supply, so the ammeter reads it whatever Mn carries.
vvb VB 0 @VB@
vamp VDD VDDR 0
xr VDDR 0 PD VO VS VB VC CTB VNS receptor
vfb xr.vfb 0 @VO@
vct CTB 0 0
vpd PD 0 @VPD@
vvo VO 0 @VO@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vvo @VO@ @VO_TO@ 1m
wrdata dc_load.dat i(vamp)
.endc
.end
