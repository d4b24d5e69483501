.subckt receptor VDD VSS PD VO VS VB VC CTB VNS

* LOG FEEDBACK
* subthreshold up to 100 nA at L=1, small Cgs onto PD
xmfb VS VFB PD VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* AMPLIFIER
* L=16 at half the width keeps the gate area on PD and doubles gm/gds to about 440 for the loop gain
xmn VO PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Cm with the overlap of Mn. It damps a dim receptor under the clamped bias of a bright scene.
* Two fingers of W=2 on one strip, every diffusion on VO.
xmcm1 VO PD VO VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmcm2 VO PD VO VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.29 as=0.58 pd=2.29 ps=4.58
* ten units against eight in Mb, so k=1.25 for the loop's speed with the test mux on VO; equal units
* because narrow pfets do not scale with W here. Two strips of five, XP and XQ alternating, so every
* inner diffusion is split between its two units.
xmp1 XQ VB XP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmp2 XQ VB XP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmp3 XQ VB XP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmp4 XQ VB XP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmp5 XQ VB XP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmp6 XQ VB XP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmp7 XQ VB XP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmp8 XQ VB XP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmp9 XQ VB XP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmp10 XQ VB XP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29
* Cascode on the clamp line, because Mp alone has a gm/gds near 200 and held the loop gain near 10.
* Short, so Mp keeps 100 to 115 mV of Vsd below the clamp.
xmpc VO VC XQ VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CURRENT LIMIT
* Units of the clamp replica, drawn on one strip, gated by VC. Below the clamp they drop a few mV in
* triode. They saturate at about 1.3 nA at tt, and at ff_hot they hold each Ib near 1.0 nA, where
* the zero-bias current of Mp alone would give 2.3 nA.
xml1 XP VC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.29 pd=4.58 ps=2.29
xml2 XP VC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.29 as=0.29 pd=2.29 ps=2.29
xml3 XP VC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.29 as=0.58 pd=2.29 ps=4.58

* MIRROR DUMMIES
* Each Mp strip has a dummy at both ends, and this cell's Mb unit sits in the middle of a strip of
* the same seven gates. Every dummy gate is on VDD, and each dummy's diffusions are on the net of
* the unit beside it. LVS drops only the three with every terminal on VDD.
xmpd1 XP VDD XP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmpd2 XQ VDD XQ VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmpd3 XP VDD XP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmpd4 XQ VDD XQ VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmbd1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmbd2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmbd3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmbd4 VS VDD VS VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmbd5 VS VDD VS VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmbd6 VS VDD VS VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.29 as=0.58 pd=2.29 ps=4.58

* ADAPTIVE ELEMENT
* Every pfet here sits in one well on VO. With the well on VDD the body effect left the replica
* unable to carry its current at the low VO of a dim scene.
* series pair, each half three L=12 devices at the replica's width, so Isat is 1/18 of the replica
* (about 70 fA, 1.4 pS). No device is longer than 18 um because the ss models fail at L=20.
* Every p+ in this well is a junction to VO of about 1.65 pS per um of sidewall (pd minus the gate
* edge) at ff_hot, which a falling step forward-biases. The 72 um of gate do not fit the 35 um cell
* in one strip, so they run two to a strip on three strips. Inside a strip the inner node is an
* uncontacted 0.42 x 0.3 um diffusion split between the two devices (ad 0.063, pd 0.72 each); M2
* and M4 join two strips through a contacted end diffusion on each (ad 0.122, pd 1.42 each). The VO
* end is shared with the replica and the VFB end with xmw1, each between two gates.
xmad1 VO GAD M1 VO sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.061 as=0.063 pd=0.71 ps=0.72
xmad2 M1 GAD M2 VO sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.063 as=0.122 pd=0.72 ps=1.42
xmad3 M2 GAD MID VO sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.122 as=0.063 pd=1.42 ps=0.72
xmad4 MID GAD M4 VO sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.063 as=0.122 pd=0.72 ps=1.42
xmad5 M4 GAD M5 VO sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.122 as=0.063 pd=1.42 ps=0.72
xmad6 M5 GAD VFB VO sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.063 as=0.061 pd=0.72 ps=0.71
* gate replica, holds GAD a fixed Vsg below VO; equal width because narrow pfets do not scale with W
xmar GAD GAD VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.061 pd=1.42 ps=0.71
* unit sink on the pA reference
xmas GAD VNS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Gate hold capacitor, 32 um2 of nfet gate to VSS in two fingers. GAD follows a falling VO only
* as fast as xmas discharges it, so the pair keeps near its rising conductance on a falling step.
* Twice the area held GAD better but stalled the noise bench's operating point at ff_hot.
xmcg1 VSS GAD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmcg2 VSS GAD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.29 as=0.58 pd=2.29 ps=4.58
* Weak diode for large rising steps, where the pair saturates: test entry from the dark raises every
* photocurrent by 11 e-folds. Its gate on VFB over the well on VO is capacitance beside Cf, so L=1
* keeps it near 1.2 fF. The drain shares the VFB diffusion of xmad6, split between the two.
xmw1 VFB VFB VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.061 as=0.122 pd=0.71 ps=1.42

* CAPACITIVE DIVIDER
* Ct, Cf and Ca are all drawn from one 2.5 um square MIM unit, so Ct/Cf is 1/8 and 1/beta is
* (8 + 80 + 1)/8 = 11.1 before parasitics at every dw. Cf's 50 um2 is about 100 fF, against the
* junction on VFB at ff_hot. 80 Ca units are what fit the 35 um cell.
* Ct gives a 50 mV output step from 0.4 V on TSTEP. Top plate first: every top plate is on VFB,
* and Cf's bottom plate on VO.
xcf1 VFB VO sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xcf2 VFB VO sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xcf3 VFB VO sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xcf4 VFB VO sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xcf5 VFB VO sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xcf6 VFB VO sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xcf7 VFB VO sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xcf8 VFB VO sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca1 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca2 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca3 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca4 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca5 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca6 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca7 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca8 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca9 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca10 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca11 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca12 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca13 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca14 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca15 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca16 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca17 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca18 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca19 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca20 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca21 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca22 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca23 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca24 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca25 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca26 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca27 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca28 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca29 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca30 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca31 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca32 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca33 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca34 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca35 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca36 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca37 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca38 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca39 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca40 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca41 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca42 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca43 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca44 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca45 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca46 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca47 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca48 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca49 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca50 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca51 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca52 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca53 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca54 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca55 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca56 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca57 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca58 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca59 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca60 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca61 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca62 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca63 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca64 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca65 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca66 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca67 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca68 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca69 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca70 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca71 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca72 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca73 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca74 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca75 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca76 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca77 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca78 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca79 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xca80 VFB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xct VFB CTB sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

.ends receptor
