* Device test cell of the core's layout
.subckt devtest VDD VSS A B C D E
xn B A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1
xcm B C B VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
xp B A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2
xl C A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4
xc D E sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends devtest
