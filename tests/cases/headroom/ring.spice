* The cells of bench headroom_cases
* probe
.subckt probe VDD VSS A B C OUT
XN OUT A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XL_0 L_1 C L_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XL_1 L_2 C L_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1
.ends probe
