.subckt core VDD VSS PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 VO0 VO1 VO2 VO3 VO4 VO5 VO6 VO7 CTB0 CTB1 CTB2 CTB3 CTB4 CTB5 CTB6 CTB7 TE VNS

* RECEPTORS
xr0 VDD VSS PD0 VO0 VS VB VC CTB0 VNS receptor
xr1 VDD VSS PD1 VO1 VS VB VC CTB1 VNS receptor
xr2 VDD VSS PD2 VO2 VS VB VC CTB2 VNS receptor
xr3 VDD VSS PD3 VO3 VS VB VC CTB3 VNS receptor
xr4 VDD VSS PD4 VO4 VS VB VC CTB4 VNS receptor
xr5 VDD VSS PD5 VO5 VS VB VC CTB5 VNS receptor
xr6 VDD VSS PD6 VO6 VS VB VC CTB6 VNS receptor
xr7 VDD VSS PD7 VO7 VS VB VC CTB7 VNS receptor

* SHARED BIAS
xbias VDD VSS VS VB VC TE VNS bias
.ends core
