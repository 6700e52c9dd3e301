* hci_integrator as extracted, cut off in the middle of a device
.subckt hci_integrator VDD VSS PRE_B OUT_S OUT_R clamp vdds gr n1_s n1_r
X0 d2_s g2_s vdds vdds sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.25
X1 d2_r g2_r vdds vdds sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.25
X2 d2_s d2_s VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=1
X3 d2_r d2_r VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=1
X4 OUT_S d2_s VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=1
X5 OUT_R d2_r VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=1
X6 d2_s clamp VSS VSS sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.15
X7 d2_r clamp VSS VSS sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.15
X8 OUT_S PRE_B VDD VDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.29
+ as=0.435
