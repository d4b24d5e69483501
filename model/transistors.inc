* CORE AND PA REFERENCE
.include @NETLIST@
vte TE 0 0
xcore VDD 0 PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 VO0 VO1 VO2 VO3 VO4 VO5 VO6 VO7 0 0 0 0 0 0 0 0 TE VNS core
xref VDD 0 VNS slowbias
