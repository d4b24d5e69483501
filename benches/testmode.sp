* Sulith testmode bench: test steps through mux and buffer with the photodiodes dark
.include ../spice/column.sp
.include photodiode.sp
.include rig.sp

.param vdd=1.8
.param tstep=0.4
* tester logic levels: low at logic_low, high at logic_drop below VDD
.param logic_low=0
.param logic_drop=0
vdd VDD 0 {vdd}

* LIGHT
* dark, apart from 1 fA of diode leakage
vl0 L0 0 1e-6
vl1 L1 0 1e-6
vl2 L2 0 1e-6
vl3 L3 0 1e-6
vl4 L4 0 1e-6
vl5 L5 0 1e-6
vl6 L6 0 1e-6
vl7 L7 0 1e-6

* TESTER
* TE rises at 1 ms and the tester waits 100 ms. Receptor k gets its TSTEP step at 101 + 3k ms, read
* 1 ms later, TSTEP falls 1.5 ms after the step, and SEL pulses 0.5 ms after that.
vte TEDRV 0 pwl(0 {logic_low} 1m {logic_low} 1.000001m {vdd-logic_drop})
vtstep TSTEPDRV 0 pwl(0 0 101m 0 101.0001m {tstep} 102.5m {tstep} 102.5001m 0 104m 0 104.0001m {tstep} 105.5m {tstep} 105.5001m 0 107m 0 107.0001m {tstep} 108.5m {tstep} 108.5001m 0 110m 0 110.0001m {tstep} 111.5m {tstep} 111.5001m 0 113m 0 113.0001m {tstep} 114.5m {tstep} 114.5001m 0 116m 0 116.0001m {tstep} 117.5m {tstep} 117.5001m 0 119m 0 119.0001m {tstep} 120.5m {tstep} 120.5001m 0 122m 0 122.0001m {tstep} 123.5m {tstep} 123.5001m 0)
vsel SELDRV 0 pwl(0 {logic_low} 103m {logic_low} 103.000001m {vdd-logic_drop} 103.00005m {vdd-logic_drop} 103.000051m {logic_low} 106m {logic_low} 106.000001m {vdd-logic_drop} 106.00005m {vdd-logic_drop} 106.000051m {logic_low} 109m {logic_low} 109.000001m {vdd-logic_drop} 109.00005m {vdd-logic_drop} 109.000051m {logic_low} 112m {logic_low} 112.000001m {vdd-logic_drop} 112.00005m {vdd-logic_drop} 112.000051m {logic_low} 115m {logic_low} 115.000001m {vdd-logic_drop} 115.00005m {vdd-logic_drop} 115.000051m {logic_low} 118m {logic_low} 118.000001m {vdd-logic_drop} 118.00005m {vdd-logic_drop} 118.000051m {logic_low} 121m {logic_low} 121.000001m {vdd-logic_drop} 121.00005m {vdd-logic_drop} 121.000051m {logic_low} 124m {logic_low} 124.000001m {vdd-logic_drop} 124.00005m {vdd-logic_drop} 124.000051m {logic_low})

* Ct over Cf as drawn: one MIM unit against eight of the same shape, so dw cancels and the tester
* uses the same ratio.
.csparam ctcf={1/8}
.csparam swing={tstep}
.control
set wr_singlescale
set wr_vecnames
tran 10u 125m 0 50u
* waveforms for the datasheet's plot
wrdata testmode.dat v(aout) v(te) v(sel) v(tstep)
* IREF's voltage, for the tester's compliance
meas tran v_iref find v(iref) at=100m
print v_iref
meas tran before0 find v(aout) at=101m
meas tran after0 find v(aout) at=102m
meas tran before1 find v(aout) at=104m
meas tran after1 find v(aout) at=105m
meas tran before2 find v(aout) at=107m
meas tran after2 find v(aout) at=108m
meas tran before3 find v(aout) at=110m
meas tran after3 find v(aout) at=111m
meas tran before4 find v(aout) at=113m
meas tran after4 find v(aout) at=114m
meas tran before5 find v(aout) at=116m
meas tran after5 find v(aout) at=117m
meas tran before6 find v(aout) at=119m
meas tran after6 find v(aout) at=120m
meas tran before7 find v(aout) at=122m
meas tran after7 find v(aout) at=123m

* STEP ERROR
* Each read is taken at AOUT and on the receptor meant to be selected, and the worse of the two is
* the figure, so a step that reaches AOUT from another receptor fails.
meas tran own_before0 find v(vo0) at=101m
meas tran own_after0 find v(vo0) at=102m
let through = abs((after0-before0)/(-ctcf*swing)-1)
let own = abs((own_after0-own_before0)/(-ctcf*swing)-1)
let step_error_pct = 100*((through gt own)*through+(through le own)*own)
print step_error_pct
meas tran own_before1 find v(vo1) at=104m
meas tran own_after1 find v(vo1) at=105m
let through = abs((after1-before1)/(-ctcf*swing)-1)
let own = abs((own_after1-own_before1)/(-ctcf*swing)-1)
let step_error_pct = 100*((through gt own)*through+(through le own)*own)
print step_error_pct
meas tran own_before2 find v(vo2) at=107m
meas tran own_after2 find v(vo2) at=108m
let through = abs((after2-before2)/(-ctcf*swing)-1)
let own = abs((own_after2-own_before2)/(-ctcf*swing)-1)
let step_error_pct = 100*((through gt own)*through+(through le own)*own)
print step_error_pct
meas tran own_before3 find v(vo3) at=110m
meas tran own_after3 find v(vo3) at=111m
let through = abs((after3-before3)/(-ctcf*swing)-1)
let own = abs((own_after3-own_before3)/(-ctcf*swing)-1)
let step_error_pct = 100*((through gt own)*through+(through le own)*own)
print step_error_pct
meas tran own_before4 find v(vo4) at=113m
meas tran own_after4 find v(vo4) at=114m
let through = abs((after4-before4)/(-ctcf*swing)-1)
let own = abs((own_after4-own_before4)/(-ctcf*swing)-1)
let step_error_pct = 100*((through gt own)*through+(through le own)*own)
print step_error_pct
meas tran own_before5 find v(vo5) at=116m
meas tran own_after5 find v(vo5) at=117m
let through = abs((after5-before5)/(-ctcf*swing)-1)
let own = abs((own_after5-own_before5)/(-ctcf*swing)-1)
let step_error_pct = 100*((through gt own)*through+(through le own)*own)
print step_error_pct
meas tran own_before6 find v(vo6) at=119m
meas tran own_after6 find v(vo6) at=120m
let through = abs((after6-before6)/(-ctcf*swing)-1)
let own = abs((own_after6-own_before6)/(-ctcf*swing)-1)
let step_error_pct = 100*((through gt own)*through+(through le own)*own)
print step_error_pct
meas tran own_before7 find v(vo7) at=122m
meas tran own_after7 find v(vo7) at=123m
let through = abs((after7-before7)/(-ctcf*swing)-1)
let own = abs((own_after7-own_before7)/(-ctcf*swing)-1)
let step_error_pct = 100*((through gt own)*through+(through le own)*own)
print step_error_pct

.endc
.end
