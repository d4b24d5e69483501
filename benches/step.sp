* Sulith step bench: 20% light steps on all eight receptors, then on one
.include ../spice/column.sp
.include photodiode.sp
.include rig.sp

.param vdd=1.8
.param ibg=1e-11
vdd VDD 0 {vdd}
vte TEDRV 0 0
vsel SELDRV 0 0
vtstep TSTEPDRV 0 0

* LIGHT
* All eight up at 2 ms and down at 40 ms; receptor 0 alone up at 80 ms and down at 120 ms.
vl0 L0 0 pwl(0 {ibg*1e9} 2m {ibg*1e9} 2.01m {1.2*ibg*1e9} 40m {1.2*ibg*1e9} 40.01m {ibg*1e9} 80m {ibg*1e9} 80.01m {1.2*ibg*1e9} 120m {1.2*ibg*1e9} 120.01m {ibg*1e9})
vl1 L1 0 pwl(0 {ibg*1e9} 2m {ibg*1e9} 2.01m {1.2*ibg*1e9} 40m {1.2*ibg*1e9} 40.01m {ibg*1e9})
vl2 L2 0 pwl(0 {ibg*1e9} 2m {ibg*1e9} 2.01m {1.2*ibg*1e9} 40m {1.2*ibg*1e9} 40.01m {ibg*1e9})
vl3 L3 0 pwl(0 {ibg*1e9} 2m {ibg*1e9} 2.01m {1.2*ibg*1e9} 40m {1.2*ibg*1e9} 40.01m {ibg*1e9})
vl4 L4 0 pwl(0 {ibg*1e9} 2m {ibg*1e9} 2.01m {1.2*ibg*1e9} 40m {1.2*ibg*1e9} 40.01m {ibg*1e9})
vl5 L5 0 pwl(0 {ibg*1e9} 2m {ibg*1e9} 2.01m {1.2*ibg*1e9} 40m {1.2*ibg*1e9} 40.01m {ibg*1e9})
vl6 L6 0 pwl(0 {ibg*1e9} 2m {ibg*1e9} 2.01m {1.2*ibg*1e9} 40m {1.2*ibg*1e9} 40.01m {ibg*1e9})
vl7 L7 0 pwl(0 {ibg*1e9} 2m {ibg*1e9} 2.01m {1.2*ibg*1e9} 40m {1.2*ibg*1e9} 40.01m {ibg*1e9})

.control
set wr_singlescale
set wr_vecnames
tran 10u 134m 0 100u
wrdata steps.dat v(vo0)
.endc
.end
