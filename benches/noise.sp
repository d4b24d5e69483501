* Sulith noise bench: input-referred noise at 10 pA, 1 Hz to the -3 dB corner, against shot noise
.include ../spice/column.sp
.include photodiode.sp

.param vdd=1.8
.param ibg=1e-11
vdd VDD 0 {vdd}
vte TEDRV 0 0
vsel SELDRV 0 0
vtstep TSTEPDRV 0 0

xdut VDD 0 PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 VO0 VO1 VO2 VO3 VO4 VO5 VO6 VO7 TE SEL TSTEP IREF AOUT column
xpd0 PD0 0 photodiode_shot iph={ibg}
xpd1 PD1 0 photodiode_shot iph={ibg}
xpd2 PD2 0 photodiode_shot iph={ibg}
xpd3 PD3 0 photodiode_shot iph={ibg}
xpd4 PD4 0 photodiode_shot iph={ibg}
xpd5 PD5 0 photodiode_shot iph={ibg}
xpd6 PD6 0 photodiode_shot iph={ibg}
xpd7 PD7 0 photodiode_shot iph={ibg}
* input-referred source for .noise, no DC
iin PD0 0 dc 0 ac 1
cvo0 VO0 0 10f
cvo1 VO1 0 10f
cvo2 VO2 0 10f
cvo3 VO3 0 10f
cvo4 VO4 0 10f
cvo5 VO5 0 10f
cvo6 VO6 0 10f
cvo7 VO7 0 10f
rte TEDRV TE 1k
cte TE 0 2p
rsel SELDRV SEL 1k
csel SEL 0 2p
rtstep TSTEPDRV TSTEP 1k
ctstep TSTEP 0 2p
iiref 0 IREF 10n
ciref IREF 0 2p
caout AOUT 0 10p

* The shot noise of the photocurrent over the same band is 2 q I B. gmin is raised to 1e-13 here
* because the kit cells of the logic put 1e3 S drain and source conductances in the matrix, and
* below 1e-13 ngspice's .noise then refers noise with a gain far from that of .ac.
.option gmin=1e-13
.csparam photocurrent={ibg}
.control
ac dec 20 1 1meg
meas ac mid find vdb(vo0) at=30
meas ac corner when vdb(vo0)=mid-3 fall=last
noise v(vo0) iin dec 20 1 $&corner
setplot noise1
let power = inoise_spectrum*inoise_spectrum
let band = integ(power)
let points = length(band)
let ratio = sqrt(band[points-1]/(2*1.602177e-19*photocurrent*(ac1.corner-1)))
print ratio
.endc
.end
