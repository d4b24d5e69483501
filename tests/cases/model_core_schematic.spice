.subckt core VDD VSS PD3 VO3
xr3 VDD VSS PD3 VO3 VS VB VC CTB3 VNS receptor
.ends core
