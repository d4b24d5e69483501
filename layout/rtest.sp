* One receptor cell as drawn: a receptor and one unit of Mb
.subckt rtest VDD VSS PD VO VS VB VC CTB VNS TE
xr VDD VSS PD VO VS VB VC CTB VNS receptor
xmb VS VS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends rtest
