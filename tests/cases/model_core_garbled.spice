.subckt core VDD VSS PD3 VO3
Cw0 VO3 xr3_vfb three femtofarads
.ends core
