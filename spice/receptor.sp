.subckt receptor VDD VSS PD VO VS VB VC CTB VNS

* LOG FEEDBACK
* subthreshold up to 100 nA at L=1, small Cgs onto PD
xmfb VS VFB PD VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* AMPLIFIER
* gm/gds 230 at L=8 for a loop gain near 12
xmn VO PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Cm with the overlap of Mn. It damps a dim receptor under the clamped bias of a bright scene.
xmcm VO PD VO VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* six units against eight in Mb, so k=0.75; equal units because narrow pfets do not scale with W here
xmp1 VO VB XP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 VO VB XP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3 VO VB XP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4 VO VB XP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp5 VO VB XP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp6 VO VB XP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CURRENT LIMIT
* Mp units gated by the clamp replica. Below the clamp they drop a few mV in triode; they saturate
* at about 1.3 nA at tt.
xml1 XP VC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml2 XP VC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml3 XP VC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ADAPTIVE ELEMENT
* Every pfet here sits in its own well on VO. With the well on VDD the body effect left the replica
* unable to carry its current at the low VO of a dim scene.
* series pair, each half two L=18 devices (the ss models fail at L=20) at the replica's width, so
* Isat is 1/18 of the replica (about 70 fA, 1.4 pS). Every diffusion here is a diode to the well on VO,
* worth about 1.4 pS at ff_hot, so VFB carries only one.
xmad1 VO GAD M1 VO sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmad2 M1 GAD MID VO sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmad3 MID GAD M3 VO sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmad4 M3 GAD VFB VO sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.122 as=0.122 pd=1.42 ps=1.42
* gate replica, holds GAD a fixed Vsg below VO; equal width because narrow pfets do not scale with W
xmar GAD GAD VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* unit sink on the pA reference
xmas GAD VNS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Weak diode for large rising steps, where the pair saturates: test entry from the dark raises every
* photocurrent by 11 e-folds. It is drawn on the VFB diffusion of xmad4, so its drain adds no junction.
xmw1 VFB VFB VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0 as=0.122 pd=0 ps=1.42

* CAPACITIVE DIVIDER
* Cf 53 fF, Ca 681 fF, Ct 9.2 fF, so 1/beta about 14 for G0 near 0.4 V per e-fold with kappa 0.82
xcf VO VFB sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xca VFB VSS sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
xct VFB CTB sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* WIRE LOADS
cwvfb VFB VSS 1f $ estimated, short local net under the MIM
cwvo VO VSS 8f $ estimated, VO route plus the well of the adaptive element
.ends receptor
