* Sulith ac bench: upper -3 dB corner at 10 pA, light modulated on one receptor and on all eight
.include ../spice/column.sp
.include photodiode.sp
.include rig.sp

.param vdd=1.8
.param ibg=1e-11
.param others=0
vdd VDD 0 {vdd}
vte TEDRV 0 0
vsel SELDRV 0 0
vtstep TSTEPDRV 0 0
vl0 L0 0 dc {ibg*1e9} ac {ibg*1e9}
vl1 L1 0 dc {ibg*1e9} ac {others*ibg*1e9}
vl2 L2 0 dc {ibg*1e9} ac {others*ibg*1e9}
vl3 L3 0 dc {ibg*1e9} ac {others*ibg*1e9}
vl4 L4 0 dc {ibg*1e9} ac {others*ibg*1e9}
vl5 L5 0 dc {ibg*1e9} ac {others*ibg*1e9}
vl6 L6 0 dc {ibg*1e9} ac {others*ibg*1e9}
vl7 L7 0 dc {ibg*1e9} ac {others*ibg*1e9}

* The midband is taken at 30 Hz, well above the adaptation corner and below the loop's poles.
.control
set wr_singlescale
set wr_vecnames
ac dec 20 1 1meg
meas ac mid find vdb(vo0) at=30
meas ac f3db_hz when vdb(vo0)=mid-3 fall=last
* response for the datasheet's plot
let gain_db = vdb(vo0)
wrdata response_one.dat gain_db
alterparam others=1
reset
ac dec 20 1 1meg
meas ac mid find vdb(vo0) at=30
meas ac f3db_hz when vdb(vo0)=mid-3 fall=last
.endc
.end
