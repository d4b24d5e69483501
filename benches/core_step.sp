* Sulith core step bench: the drawn core alone, 20% light step on all eight receptors
.include photodiode.sp
* The pA reference stays a schematic at the column level and feeds the core's VNS port.
.include ../spice/slowbias.sp

.param vdd=1.8
.param ibg=1e-11
vdd VDD 0 {vdd}

* CORE UNDER TEST
xdut VDD 0 PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 VO0 VO1 VO2 VO3 VO4 VO5 VO6 VO7 CTB0 CTB1 CTB2 CTB3 CTB4 CTB5 CTB6 CTB7 TE VNS core
xref VDD 0 VNS slowbias

* PHOTODIODES
xpd0 PD0 0 L0 photodiode
xpd1 PD1 0 L1 photodiode
xpd2 PD2 0 L2 photodiode
xpd3 PD3 0 L3 photodiode
xpd4 PD4 0 L4 photodiode
xpd5 PD5 0 L5 photodiode
xpd6 PD6 0 L6 photodiode
xpd7 PD7 0 L7 photodiode

* NEXT STAGE ON EACH OUTPUT
cvo0 VO0 0 10f
cvo1 VO1 0 10f
cvo2 VO2 0 10f
cvo3 VO3 0 10f
cvo4 VO4 0 10f
cvo5 VO5 0 10f
cvo6 VO6 0 10f
cvo7 VO7 0 10f

* TEST PORT AT REST
* TE low through the tester's pin; each Ct bottom plate held at VSS as the mux's closed switch holds it
vte TEDRV 0 0
rte TEDRV TE 1k
cte TE 0 2p
rctb0 CTB0 0 10k
rctb1 CTB1 0 10k
rctb2 CTB2 0 10k
rctb3 CTB3 0 10k
rctb4 CTB4 0 10k
rctb5 CTB5 0 10k
rctb6 CTB6 0 10k
rctb7 CTB7 0 10k

* LIGHT
vl0 L0 0 pwl(0 {ibg*1e9} 2m {ibg*1e9} 2.01m {1.2*ibg*1e9})
vl1 L1 0 pwl(0 {ibg*1e9} 2m {ibg*1e9} 2.01m {1.2*ibg*1e9})
vl2 L2 0 pwl(0 {ibg*1e9} 2m {ibg*1e9} 2.01m {1.2*ibg*1e9})
vl3 L3 0 pwl(0 {ibg*1e9} 2m {ibg*1e9} 2.01m {1.2*ibg*1e9})
vl4 L4 0 pwl(0 {ibg*1e9} 2m {ibg*1e9} 2.01m {1.2*ibg*1e9})
vl5 L5 0 pwl(0 {ibg*1e9} 2m {ibg*1e9} 2.01m {1.2*ibg*1e9})
vl6 L6 0 pwl(0 {ibg*1e9} 2m {ibg*1e9} 2.01m {1.2*ibg*1e9})
vl7 L7 0 pwl(0 {ibg*1e9} 2m {ibg*1e9} 2.01m {1.2*ibg*1e9})

.control
set wr_singlescale
set wr_vecnames
tran 10u 14m 0 50u
wrdata steps.dat v(vo0) v(vo1) v(vo2) v(vo3) v(vo4) v(vo5) v(vo6) v(vo7)
.endc
.end
