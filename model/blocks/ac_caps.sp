* Sulith model block run: capacitances of a receptor and of the bias nets at 10 pA, AC
.include @HEADER@
.include @NETLIST@

vdd VDD 0 {vdd}
vte TE 0 0
xref VDD 0 VNS slowbias

* RECEPTOR WITH EVERY NODE HELD
xb VDD 0 VS VBX VC TE VNS bias
* the other seven receptors at 10 pA
bsink VS 0 i=@SINK@
vvo VO 0 dc @VO@ ac 0
vfb xr.vfb 0 dc @VO@ ac 0
vgad xr.gad 0 dc @GAD@ ac 0
vpd PD 0 dc @VPD@ ac 0
vvb VB 0 dc @VB@ ac 0
vct CTB 0 dc 0 ac 0
xr VDD 0 PD VO VS VB VC CTB VNS receptor

* BIAS NETS HELD
vfs FS 0 dc @VS@ ac 0
vfbias FB 0 dc @VS@ ac 0
xf VDD 0 FS FB FC TE VNS bias

* One node at a time is driven at 1 kHz, where every conductance here is far below the
* capacitances' admittance; each column is then a capacitance in farads.
.control
set num_threads=1
let w = 2*pi*1e3
alter @vvo[acmag] = 1
ac lin 1 1e3 1e3
let from_vo = -imag(i(vvo))/w
let vo_fb = imag(i(vfb))/w
let vo_pd = imag(i(vpd))/w
let vo_gad = imag(i(vgad))/w
print from_vo vo_fb vo_pd vo_gad
alter @vvo[acmag] = 0
alter @vfb[acmag] = 1
ac lin 1 1e3 1e3
let from_fb = -imag(i(vfb))/w
let fb_pd = imag(i(vpd))/w
let fb_ctb = imag(i(vct))/w
let fb_gad = imag(i(vgad))/w
print from_fb fb_pd fb_ctb fb_gad
alter @vfb[acmag] = 0
alter @vgad[acmag] = 1
ac lin 1 1e3 1e3
let from_gad = -imag(i(vgad))/w
print from_gad
alter @vgad[acmag] = 0
alter @vpd[acmag] = 1
ac lin 1 1e3 1e3
let from_pd = -imag(i(vpd))/w
print from_pd
alter @vpd[acmag] = 0
alter @vvb[acmag] = 1
ac lin 1 1e3 1e3
let from_vb = -imag(i(vvb))/w
print from_vb
alter @vvb[acmag] = 0
alter @vfbias[acmag] = 1
ac lin 1 1e3 1e3
let bias_vb = -imag(i(vfbias))/w
print bias_vb
alter @vfbias[acmag] = 0
alter @vfs[acmag] = 1
ac lin 1 1e3 1e3
let bias_vs = -imag(i(vfs))/w
print bias_vs
.endc
.end
