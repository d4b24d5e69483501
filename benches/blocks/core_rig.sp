* CORE WITH ITS PHOTODIODES AND THE PA REFERENCE
* LIGHT drives all eight photodiodes; the Ct bottom plates sit at VSS, C0 through a PWL source that a
* block run can alter to step it.
xcore VDD 0 PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 VO0 VO1 VO2 VO3 VO4 VO5 VO6 VO7 C0 C1 C2 C3 C4 C5 C6 C7 TE VNS core
xref VDD 0 VNS slowbias
vc0 C0 0 pwl(0 0 1000 0)
vc1 C1 0 0
vc2 C2 0 0
vc3 C3 0 0
vc4 C4 0 0
vc5 C5 0 0
vc6 C6 0 0
vc7 C7 0 0
xpd0 PD0 0 LIGHT photodiode
xpd1 PD1 0 LIGHT photodiode
xpd2 PD2 0 LIGHT photodiode
xpd3 PD3 0 LIGHT photodiode
xpd4 PD4 0 LIGHT photodiode
xpd5 PD5 0 LIGHT photodiode
xpd6 PD6 0 LIGHT photodiode
xpd7 PD7 0 LIGHT photodiode
cvo0 VO0 0 10f
cvo1 VO1 0 10f
cvo2 VO2 0 10f
cvo3 VO3 0 10f
cvo4 VO4 0 10f
cvo5 VO5 0 10f
cvo6 VO6 0 10f
cvo7 VO7 0 10f
