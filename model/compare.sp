* Sulith model comparison: eight receptors and the shared bias on one light stimulus
.include @HEADER@
@CIRCUIT@
.include @ROOT@/benches/photodiode.sp

.param ilo=1e-11
.param span=1
.param ratio=0.8
vdd VDD 0 {vdd}

* LIGHT
* Receptor k sees ilo (100 nA / ilo)^(span k/7), scaled by ratio from 2 ms to 40 ms as in the step
* bench. Every run starts from its own operating point.
vl0 L0 0 pwl(0 {ilo*pow(1e-7/ilo, span*0/7)*1e9} 2m {ilo*pow(1e-7/ilo, span*0/7)*1e9} 2.01m {ratio*ilo*pow(1e-7/ilo, span*0/7)*1e9} 40m {ratio*ilo*pow(1e-7/ilo, span*0/7)*1e9} 40.01m {ilo*pow(1e-7/ilo, span*0/7)*1e9})
vl1 L1 0 pwl(0 {ilo*pow(1e-7/ilo, span*1/7)*1e9} 2m {ilo*pow(1e-7/ilo, span*1/7)*1e9} 2.01m {ratio*ilo*pow(1e-7/ilo, span*1/7)*1e9} 40m {ratio*ilo*pow(1e-7/ilo, span*1/7)*1e9} 40.01m {ilo*pow(1e-7/ilo, span*1/7)*1e9})
vl2 L2 0 pwl(0 {ilo*pow(1e-7/ilo, span*2/7)*1e9} 2m {ilo*pow(1e-7/ilo, span*2/7)*1e9} 2.01m {ratio*ilo*pow(1e-7/ilo, span*2/7)*1e9} 40m {ratio*ilo*pow(1e-7/ilo, span*2/7)*1e9} 40.01m {ilo*pow(1e-7/ilo, span*2/7)*1e9})
vl3 L3 0 pwl(0 {ilo*pow(1e-7/ilo, span*3/7)*1e9} 2m {ilo*pow(1e-7/ilo, span*3/7)*1e9} 2.01m {ratio*ilo*pow(1e-7/ilo, span*3/7)*1e9} 40m {ratio*ilo*pow(1e-7/ilo, span*3/7)*1e9} 40.01m {ilo*pow(1e-7/ilo, span*3/7)*1e9})
vl4 L4 0 pwl(0 {ilo*pow(1e-7/ilo, span*4/7)*1e9} 2m {ilo*pow(1e-7/ilo, span*4/7)*1e9} 2.01m {ratio*ilo*pow(1e-7/ilo, span*4/7)*1e9} 40m {ratio*ilo*pow(1e-7/ilo, span*4/7)*1e9} 40.01m {ilo*pow(1e-7/ilo, span*4/7)*1e9})
vl5 L5 0 pwl(0 {ilo*pow(1e-7/ilo, span*5/7)*1e9} 2m {ilo*pow(1e-7/ilo, span*5/7)*1e9} 2.01m {ratio*ilo*pow(1e-7/ilo, span*5/7)*1e9} 40m {ratio*ilo*pow(1e-7/ilo, span*5/7)*1e9} 40.01m {ilo*pow(1e-7/ilo, span*5/7)*1e9})
vl6 L6 0 pwl(0 {ilo*pow(1e-7/ilo, span*6/7)*1e9} 2m {ilo*pow(1e-7/ilo, span*6/7)*1e9} 2.01m {ratio*ilo*pow(1e-7/ilo, span*6/7)*1e9} 40m {ratio*ilo*pow(1e-7/ilo, span*6/7)*1e9} 40.01m {ilo*pow(1e-7/ilo, span*6/7)*1e9})
vl7 L7 0 pwl(0 {ilo*pow(1e-7/ilo, span*7/7)*1e9} 2m {ilo*pow(1e-7/ilo, span*7/7)*1e9} 2.01m {ratio*ilo*pow(1e-7/ilo, span*7/7)*1e9} 40m {ratio*ilo*pow(1e-7/ilo, span*7/7)*1e9} 40.01m {ilo*pow(1e-7/ilo, span*7/7)*1e9})

* PHOTODIODES AND NEXT STAGE
xpd0 PD0 0 L0 photodiode
xpd1 PD1 0 L1 photodiode
xpd2 PD2 0 L2 photodiode
xpd3 PD3 0 L3 photodiode
xpd4 PD4 0 L4 photodiode
xpd5 PD5 0 L5 photodiode
xpd6 PD6 0 L6 photodiode
xpd7 PD7 0 L7 photodiode
cvo0 VO0 0 10f
cvo1 VO1 0 10f
cvo2 VO2 0 10f
cvo3 VO3 0 10f
cvo4 VO4 0 10f
cvo5 VO5 0 10f
cvo6 VO6 0 10f
cvo7 VO7 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@OSDI@
tran 10u 54m 0 100u
wrdata @NAME@_mixed_fall.dat v(vo0) v(vo1) v(vo2) v(vo3) v(vo4) v(vo5) v(vo6) v(vo7)
alterparam ratio=1.2
reset
tran 10u 54m 0 100u
wrdata @NAME@_mixed_rise.dat v(vo0) v(vo1) v(vo2) v(vo3) v(vo4) v(vo5) v(vo6) v(vo7)
alterparam span=0
alterparam ratio=0.8
reset
tran 10u 54m 0 100u
wrdata @NAME@_uniform_fall.dat v(vo0) v(vo1) v(vo2) v(vo3) v(vo4) v(vo5) v(vo6) v(vo7)
alterparam ratio=1.2
reset
tran 10u 54m 0 100u
wrdata @NAME@_uniform_rise.dat v(vo0) v(vo1) v(vo2) v(vo3) v(vo4) v(vo5) v(vo6) v(vo7)
.endc
.end
