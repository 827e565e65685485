* The cells of bench headroom_cases, with two pass stacks in triode from N
* probe
.subckt probe VDD VSS A B C OUT N ML MR VG
XN OUT A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XP B C VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XS_0 S_1 C VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XS_1 S_2 C S_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XS_2 F C S_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XR VSS A E VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XD VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XH OUT VSS OUT VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XL_0 L_1 VG N VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=4
XL_1 L_2 VG L_1 VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=4
XL_2 ML VG L_2 VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=4
XM_0 M_1 VG N VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=4
XM_1 MR VG M_1 VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=4
.ends probe
