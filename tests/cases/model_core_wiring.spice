* core, extracted by Magic
.subckt core VDD VSS PD3 VO3 CTB3 PD4 VO4
X0 xr3_vfb VO3 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
Cw0 VO3 xr3_vfb 3e-15
Cw1 xr3_vfb VO3 2f
Cw2 VSS xr3_vfb 1.2e-13
Cw3 PD3 VO3 0.5f
Cw4 xr3_vfb PD3 7e-16
Cw5 CTB3 xr3_vfb 4e-16
Cw6 VO3 VSS 1e-14
Cw7 VO4 xr4_vfb 9e-15
Cw8 PD3 VSS 2e-15
.ends core

.subckt receptor VDD VSS PD VO VS VB VC CTB VNS
C1 VO VSS 1p
.ends receptor
