* The cells of bench headroom_cases, with nothing but two pass stacks in triode from N
* probe
.subckt probe VDD VSS A B C OUT N ML MR VG
XL_0 L_1 VG N VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=4
XL_1 L_2 VG L_1 VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=4
XL_2 ML VG L_2 VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=4
XM_0 M_1 VG N VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=4
XM_1 MR VG M_1 VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=4
.ends probe
