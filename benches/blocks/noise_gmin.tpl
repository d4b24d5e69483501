* Sulith noise block run: the core without the logic cells, input-referred noise at 10 pA against shot noise
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice {process}
.include ../../spice/receptor.sp
.include ../../spice/bias.sp
.include ../../spice/slowbias.sp
.include ../../spice/core.sp
.include ../photodiode.sp
.temp {temp}
.option gmin={gmin} abstol=1e-16 method=gear

.param ibg=1e-11
vdd VDD 0 {vdd}
vte TE 0 0
xcore VDD 0 PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 VO0 VO1 VO2 VO3 VO4 VO5 VO6 VO7 C0 C1 C2 C3 C4 C5 C6 C7 TE VNS core
xref VDD 0 VNS slowbias
vc0 C0 0 0
vc1 C1 0 0
vc2 C2 0 0
vc3 C3 0 0
vc4 C4 0 0
vc5 C5 0 0
vc6 C6 0 0
vc7 C7 0 0
xpd0 PD0 0 photodiode_shot iph={ibg}
xpd1 PD1 0 photodiode_shot iph={ibg}
xpd2 PD2 0 photodiode_shot iph={ibg}
xpd3 PD3 0 photodiode_shot iph={ibg}
xpd4 PD4 0 photodiode_shot iph={ibg}
xpd5 PD5 0 photodiode_shot iph={ibg}
xpd6 PD6 0 photodiode_shot iph={ibg}
xpd7 PD7 0 photodiode_shot iph={ibg}
iin PD0 0 dc 0 ac 1
cvo0 VO0 0 10f
cvo1 VO1 0 10f
cvo2 VO2 0 10f
cvo3 VO3 0 10f
cvo4 VO4 0 10f
cvo5 VO5 0 10f
cvo6 VO6 0 10f
cvo7 VO7 0 10f

* The same integration as the noise bench, 1 Hz to the -3 dB corner
.csparam photocurrent={ibg}
.control
set num_threads=1
ac dec 20 1 1meg
meas ac mid_db find vdb(vo0) at=30
meas ac f3db_hz when vdb(vo0)=mid_db-3 fall=last
noise v(vo0) iin dec 20 1 $&f3db_hz
setplot noise1
let power = inoise_spectrum*inoise_spectrum
let band = integ(power)
let points = length(band)
let ratio = sqrt(band[points-1]/(2*1.602177e-19*photocurrent*(ac1.f3db_hz-1)))
print ratio
.endc
.end
