** second stage without its MiM
.subckt out VDD VSS Y mid2
XM3 Y mid2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XM4 Y mid2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
.ends
