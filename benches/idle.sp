* Sulith idle bench: column supply current with TE low, 10 pA on every receptor
.include ../spice/column.sp
.include photodiode.sp
.include rig.sp

.param vdd=1.8
.param ibg=1e-11
vdd VDD 0 {vdd}
vte TEDRV 0 0
vsel SELDRV 0 0
vtstep TSTEPDRV 0 0
vl0 L0 0 {ibg*1e9}
vl1 L1 0 {ibg*1e9}
vl2 L2 0 {ibg*1e9}
vl3 L3 0 {ibg*1e9}
vl4 L4 0 {ibg*1e9}
vl5 L5 0 {ibg*1e9}
vl6 L6 0 {ibg*1e9}
vl7 L7 0 {ibg*1e9}

* SPLIT COPY
* A second column, the same blocks with a supply for each group, in the same rig and light. Its
* sum is printed beside the column's own figure, so a copy that drifts from the column shows.
vcore SVDDCORE 0 {vdd}
vref SVDDREF 0 {vdd}
vtest SVDDTEST 0 {vdd}
vlogic SVDDLOGIC 0 {vdd}
xsplit SVDDCORE SVDDREF SVDDTEST SVDDLOGIC 0 SPD0 SPD1 SPD2 SPD3 SPD4 SPD5 SPD6 SPD7 SVO0 SVO1 SVO2 SVO3 SVO4 SVO5 SVO6 SVO7 STE SSEL STSTEP SIREF SAOUT column_blocks
xspd0 SPD0 0 L0 photodiode
xspd1 SPD1 0 L1 photodiode
xspd2 SPD2 0 L2 photodiode
xspd3 SPD3 0 L3 photodiode
xspd4 SPD4 0 L4 photodiode
xspd5 SPD5 0 L5 photodiode
xspd6 SPD6 0 L6 photodiode
xspd7 SPD7 0 L7 photodiode
csvo0 SVO0 0 10f
csvo1 SVO1 0 10f
csvo2 SVO2 0 10f
csvo3 SVO3 0 10f
csvo4 SVO4 0 10f
csvo5 SVO5 0 10f
csvo6 SVO6 0 10f
csvo7 SVO7 0 10f
rste TEDRV STE 1k
cste STE 0 2p
rssel SELDRV SSEL 1k
cssel SSEL 0 2p
rststep TSTEPDRV STSTEP 1k
cststep STSTEP 0 2p
isiref 0 SIREF 10n
csiref SIREF 0 2p
csaout SAOUT 0 10p

.control
tran 100u 30m
meas tran supply avg i(vdd) from=10m to=30m
meas tran core avg i(vcore) from=10m to=30m
meas tran reference avg i(vref) from=10m to=30m
meas tran testport avg i(vtest) from=10m to=30m
meas tran logic avg i(vlogic) from=10m to=30m
let i_vdd_na = -supply*1e9
let i_core_na = -core*1e9
let i_slowbias_na = -reference*1e9
let i_testport_na = -testport*1e9
let i_logic_na = -logic*1e9
let i_split_sum_na = i_core_na+i_slowbias_na+i_testport_na+i_logic_na
let split_error_pct = 100*abs(i_split_sum_na-i_vdd_na)/i_vdd_na
print i_vdd_na
print i_core_na
print i_slowbias_na
print i_testport_na
print i_logic_na
print i_split_sum_na
print split_error_pct
.endc
.end
