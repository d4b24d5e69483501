.subckt receptor VDD VSS PD VO VS VB VC CTB VNS
C1 VO VSS 1f
.ends receptor
.subckt core VDD VSS PD0 PD1 VO0 VO1
Cw0a VO0 xr0_vfb 1f
Cw0b VO0 VSS 10f
Cw0c xr0_gad VSS 2e-15
Cw0d xr0_gad VO0 3f
Cw0e PD0 xr0_gad 0.5f
Cw0f xr0_vfb VSS 0.06p
Cw1a VO1 xr1_vfb 2f
Cw1b VO1 VSS 10f
Cw1c xr1_gad VSS 2e-15
Cw1d xr1_gad VO1 3f
Cw1e PD1 xr1_gad 0.5f
Cw1f xr1_vfb VSS 0.06p
Cw9 VO0 VO1 4f
.ends core
