* Sulith column bench: a scene of eight backgrounds from ilo to 100 nA, stepped by 20% together, then the brightest alone
.include ../spice/column.sp
.include photodiode.sp
.include rig.sp

.param vdd=1.8
.param ilo=1e-11
.param alone=0
vdd VDD 0 {vdd}
vte TEDRV 0 0
vsel SELDRV 0 0
vtstep TSTEPDRV 0 0

* LIGHT
* Receptor k sees ilo (100 nA / ilo)^(k/7). The first run steps all eight at 2 ms, the second
* (alone=1) only the brightest, receptor 7.
vl0 L0 0 pwl(0 {ilo*pow(1e-7/ilo, 0/7)*1e9} 2m {ilo*pow(1e-7/ilo, 0/7)*1e9} 2.01m {(1.2-0.2*alone)*ilo*pow(1e-7/ilo, 0/7)*1e9})
vl1 L1 0 pwl(0 {ilo*pow(1e-7/ilo, 1/7)*1e9} 2m {ilo*pow(1e-7/ilo, 1/7)*1e9} 2.01m {(1.2-0.2*alone)*ilo*pow(1e-7/ilo, 1/7)*1e9})
vl2 L2 0 pwl(0 {ilo*pow(1e-7/ilo, 2/7)*1e9} 2m {ilo*pow(1e-7/ilo, 2/7)*1e9} 2.01m {(1.2-0.2*alone)*ilo*pow(1e-7/ilo, 2/7)*1e9})
vl3 L3 0 pwl(0 {ilo*pow(1e-7/ilo, 3/7)*1e9} 2m {ilo*pow(1e-7/ilo, 3/7)*1e9} 2.01m {(1.2-0.2*alone)*ilo*pow(1e-7/ilo, 3/7)*1e9})
vl4 L4 0 pwl(0 {ilo*pow(1e-7/ilo, 4/7)*1e9} 2m {ilo*pow(1e-7/ilo, 4/7)*1e9} 2.01m {(1.2-0.2*alone)*ilo*pow(1e-7/ilo, 4/7)*1e9})
vl5 L5 0 pwl(0 {ilo*pow(1e-7/ilo, 5/7)*1e9} 2m {ilo*pow(1e-7/ilo, 5/7)*1e9} 2.01m {(1.2-0.2*alone)*ilo*pow(1e-7/ilo, 5/7)*1e9})
vl6 L6 0 pwl(0 {ilo*pow(1e-7/ilo, 6/7)*1e9} 2m {ilo*pow(1e-7/ilo, 6/7)*1e9} 2.01m {(1.2-0.2*alone)*ilo*pow(1e-7/ilo, 6/7)*1e9})
vl7 L7 0 pwl(0 100 2m 100 2.01m 120)

.control
set wr_singlescale
set wr_vecnames
tran 10u 14m 0 50u
wrdata steps.dat v(vo0) v(vo1) v(vo2) v(vo3) v(vo4) v(vo5) v(vo6) v(vo7)
alterparam alone=1
reset
tran 10u 30m 0 100u
meas tran own find v(vo7) at=7m
meas tran base7 find v(vo7) at=2m
meas tran base0 find v(vo0) at=2m
meas tran high0 max v(vo0) from=2m to=30m
meas tran low0 min v(vo0) from=2m to=30m
meas tran base1 find v(vo1) at=2m
meas tran high1 max v(vo1) from=2m to=30m
meas tran low1 min v(vo1) from=2m to=30m
meas tran base2 find v(vo2) at=2m
meas tran high2 max v(vo2) from=2m to=30m
meas tran low2 min v(vo2) from=2m to=30m
meas tran base3 find v(vo3) at=2m
meas tran high3 max v(vo3) from=2m to=30m
meas tran low3 min v(vo3) from=2m to=30m
meas tran base4 find v(vo4) at=2m
meas tran high4 max v(vo4) from=2m to=30m
meas tran low4 min v(vo4) from=2m to=30m
meas tran base5 find v(vo5) at=2m
meas tran high5 max v(vo5) from=2m to=30m
meas tran low5 min v(vo5) from=2m to=30m
meas tran base6 find v(vo6) at=2m
meas tran high6 max v(vo6) from=2m to=30m
meas tran low6 min v(vo6) from=2m to=30m
let crosstalk_pct = 100*max(abs(high0-base0), abs(low0-base0))/abs(own-base7)
print crosstalk_pct
let crosstalk_pct = 100*max(abs(high1-base1), abs(low1-base1))/abs(own-base7)
print crosstalk_pct
let crosstalk_pct = 100*max(abs(high2-base2), abs(low2-base2))/abs(own-base7)
print crosstalk_pct
let crosstalk_pct = 100*max(abs(high3-base3), abs(low3-base3))/abs(own-base7)
print crosstalk_pct
let crosstalk_pct = 100*max(abs(high4-base4), abs(low4-base4))/abs(own-base7)
print crosstalk_pct
let crosstalk_pct = 100*max(abs(high5-base5), abs(low5-base5))/abs(own-base7)
print crosstalk_pct
let crosstalk_pct = 100*max(abs(high6-base6), abs(low6-base6))/abs(own-base7)
print crosstalk_pct
.endc
.end
