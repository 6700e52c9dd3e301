** second stage with a device that the block does not hold
.subckt out VDD VSS Y mid2
XM3 Y mid2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XM4 Y mid2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
XC1 Y VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
XC2 Y VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
.ends
