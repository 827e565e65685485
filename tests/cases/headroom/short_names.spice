* The cells of bench headroom_cases
* probe
.subckt probe VDD VSS A B C OUT
M1 OUT A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
M10 B C VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1
.ends probe
