* The cells of bench headroom_cases
* probe
.subckt probe VDD VSS A B C OUT
XN OUT A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XP B C VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XS_0 S_1A C VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1
R0 S_1A S_1 12.5
XS_1 S_2 C S_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1
R1 S_2 S_2A 8.25
XS_2 F C S_2A VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XR VSS A E VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XD VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XH OUT VSS OUT VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
.ends probe
