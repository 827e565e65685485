* The cells of bench headroom_cases
* probe
.subckt probe VDD VSS A B C OUT
XCASCODELEFT_00 OUT C B VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XCASCODELEFT_01 B C VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1
.ends probe
