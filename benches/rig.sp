* COLUMN UNDER TEST
xdut VDD 0 PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 VO0 VO1 VO2 VO3 VO4 VO5 VO6 VO7 TE SEL TSTEP IREF AOUT column

* PHOTODIODES
xpd0 PD0 0 L0 photodiode
xpd1 PD1 0 L1 photodiode
xpd2 PD2 0 L2 photodiode
xpd3 PD3 0 L3 photodiode
xpd4 PD4 0 L4 photodiode
xpd5 PD5 0 L5 photodiode
xpd6 PD6 0 L6 photodiode
xpd7 PD7 0 L7 photodiode

* NEXT STAGE ON EACH OUTPUT
cvo0 VO0 0 10f
cvo1 VO1 0 10f
cvo2 VO2 0 10f
cvo3 VO3 0 10f
cvo4 VO4 0 10f
cvo5 VO5 0 10f
cvo6 VO6 0 10f
cvo7 VO7 0 10f

* TESTER
* Pins are driven through 1 kohm with 2 pF of pin and probe; IREF is a 10 nA source with 2 pF.
.param iref=10n
rte TEDRV TE 1k
cte TE 0 2p
rsel SELDRV SEL 1k
csel SEL 0 2p
rtstep TSTEPDRV TSTEP 1k
ctstep TSTEP 0 2p
iiref 0 IREF {iref}
ciref IREF 0 2p
caout AOUT 0 10p
