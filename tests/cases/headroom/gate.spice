* The cells of bench headroom_cases, with a transmission gate of two stacks from VG to PG and a diode stack from VG to OUT
* gated
.subckt gated VDD VSS VG PG OUT H HN A E
XSN PG HN VG VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XSP PG H VG VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
XT_0 VG VG T_1 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
XT_1 T_1 VG T_2 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
XT_2 T_2 VG OUT VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
XN E A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
.ends gated
