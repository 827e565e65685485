* cells of the fold cases
.subckt fold VDD VSS N OUT VBP
XS1 F1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=5
XS2 F2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=5
XP1 F1 N T VSS sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9
XP2 F2 OUT T VSS sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9
XA_0 A_1 VBP F1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.5
XA_1 D1 VBP A_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.5
XB_0 OUT VBP B_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.5
XB_1 B_1 VBP F2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.5
XM1 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
XM2 OUT D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
.ends fold
