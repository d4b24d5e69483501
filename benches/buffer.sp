Sulith test buffer, loop gain of the unity-gain follower into 10 pF

.param vdd=1.8
.param vtest=0.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/testbias.sp
.include ../spice/buffer.sp
.option gmin=1e-15 abstol=1e-16

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* TESTER PINS
* The AC run takes the dc value of TE, so the edge only shows in a transient.
vte te_drive 0 dc {vdd} pulse(0 {vdd} 1u 20n 20n 1 2)
rte te_drive te 1k
cte te 0 2p
iref 0 iref 10n
ciref iref 0 2p

* TEST BIAS
vpd pd 0 0.4 $ dark PD level
xbias vdd vss iref te pd pd pd pd pd pd pd pd nbias testbias

* RECEPTOR TEST LEVEL
vlevel level 0 {vtest}
rlevel level inp 100k $ mux switch and receptor output

* BUFFER AND TESTER LOAD
xbuf vdd vss inp inn out nbias te buffer
cload out 0 10p

* LOOP BREAK
* The inductor closes the loop at DC and opens it over the whole sweep.
lbreak out inn 1e12
cinject inject inn 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1

* The receptors' test level spans about 0.7 to 1.2 V over the corners, so the margin is taken at
* four input levels that cover it.
foreach level 0.6 0.85 1.1 1.25
  alterparam vtest = $level
  reset
  ac dec 40 0.01 100meg
  let loop = -v(out)/v(inn)
  let loop_db = db(loop)
  let margin = 180 + 180/pi*cph(loop)
  meas ac ugf_hz when loop_db=0 fall=1
  meas ac pm_deg find margin when loop_db=0 fall=1
  meas ac dc_gain_db find loop_db at=0.01
end
.endc

.end
