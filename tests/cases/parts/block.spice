** flat block of two stages, in the simulation form
.subckt blk A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XM1 mid A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ mult=1 m=1
XM2 mid A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ mult=1 m=1
XR1 mid2 mid VSS sky130_fd_pr__res_high_po_0p35 L=8.32 mult=1 m=1
XM3 Y mid2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ mult=1 m=1
XM4 Y mid2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ mult=1 m=1
XC1 Y VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
.ends
