* Sulith step bench: 20% light steps down and up, each from the adapted level, on all eight receptors and on one
.include ../spice/column.sp
.include photodiode.sp
.include rig.sp

.param vdd=1.8
.param ibg=1e-11
.param others=0.8
.param own=0.8
vdd VDD 0 {vdd}
vte TEDRV 0 0
vsel SELDRV 0 0
vtstep TSTEPDRV 0 0

* LIGHT
* Receptor 0 is scaled by own and the other seven by others at 2 ms, and all return to ibg at 40 ms.
* Each of the four runs starts from its own operating point, so every first step leaves an adapted
* level, the falling one included.
vl0 L0 0 pwl(0 {ibg*1e9} 2m {ibg*1e9} 2.01m {own*ibg*1e9} 40m {own*ibg*1e9} 40.01m {ibg*1e9})
vl1 L1 0 pwl(0 {ibg*1e9} 2m {ibg*1e9} 2.01m {others*ibg*1e9} 40m {others*ibg*1e9} 40.01m {ibg*1e9})
vl2 L2 0 pwl(0 {ibg*1e9} 2m {ibg*1e9} 2.01m {others*ibg*1e9} 40m {others*ibg*1e9} 40.01m {ibg*1e9})
vl3 L3 0 pwl(0 {ibg*1e9} 2m {ibg*1e9} 2.01m {others*ibg*1e9} 40m {others*ibg*1e9} 40.01m {ibg*1e9})
vl4 L4 0 pwl(0 {ibg*1e9} 2m {ibg*1e9} 2.01m {others*ibg*1e9} 40m {others*ibg*1e9} 40.01m {ibg*1e9})
vl5 L5 0 pwl(0 {ibg*1e9} 2m {ibg*1e9} 2.01m {others*ibg*1e9} 40m {others*ibg*1e9} 40.01m {ibg*1e9})
vl6 L6 0 pwl(0 {ibg*1e9} 2m {ibg*1e9} 2.01m {others*ibg*1e9} 40m {others*ibg*1e9} 40.01m {ibg*1e9})
vl7 L7 0 pwl(0 {ibg*1e9} 2m {ibg*1e9} 2.01m {others*ibg*1e9} 40m {others*ibg*1e9} 40.01m {ibg*1e9})

.control
set wr_singlescale
set wr_vecnames
tran 10u 54m 0 100u
wrdata all_fall.dat v(vo0)
alterparam others=1.2
alterparam own=1.2
reset
tran 10u 54m 0 100u
wrdata all_rise.dat v(vo0)
alterparam others=1
alterparam own=0.8
reset
tran 10u 54m 0 100u
wrdata one_fall.dat v(vo0)
alterparam own=1.2
reset
tran 10u 54m 0 100u
wrdata one_rise.dat v(vo0)
.endc
.end
