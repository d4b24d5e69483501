* Sulith model block run: amplifier gain with PD held near its operating point at 10 pA, DC
.include @HEADER@
.include @NETLIST@

vdd VDD 0 {vdd}
vte TE 0 0
xref VDD 0 VNS slowbias
xb VDD 0 VS VBX VC TE VNS bias
* the other seven receptors at 10 pA
bsink VS 0 i=@SINK@

* RECEPTOR UNDER TEST
* VB is held at its level in the uniform 10 pA scene, so the load current stays put.
vvb VB 0 @VB@
vamp VDD VDDR 0
xr VDDR 0 PD VO VS VB VC CTB VNS receptor
vct CTB 0 0
vpd PD 0 @VPD@
cvo VO 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vpd @VPD_FROM@ @VPD_TO@ 20u
wrdata dc_gain.dat v(vo) i(vamp)
.endc
.end
