* The cells of bench headroom_cases
* probe
.subckt probe VDD VSS A B C OUT
XD VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XH OUT VSS OUT VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
.ends probe
