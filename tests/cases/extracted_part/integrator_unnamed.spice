* hci_integrator, extracted by Magic, with d2_r left to the extractor's own name
.subckt hci_integrator VDD VSS PRE_B OUT_S OUT_R clamp vdds gr n1_s n1_r
X0 d2_s g2_s vdds vdds sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.25
X1 net_n26_45_14_92 g2_r vdds vdds sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.25
X2 d2_s d2_s VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=1
X3 net_n26_45_14_92 net_n26_45_14_92 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=1
X4 OUT_S d2_s VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=1
X5 OUT_R net_n26_45_14_92 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=1
X6 d2_s clamp VSS VSS sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.15
X7 net_n26_45_14_92 clamp VSS VSS sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.15
X8 OUT_S PRE_B VDD VDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.29
+ as=0.435 ps=3.29 w=3 l=0.5
X9 OUT_R PRE_B VDD VDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.5
X10 gr g2_s VSS sky130_fd_pr__res_high_po_0p35 l=180
X11 gr g2_r VSS sky130_fd_pr__res_high_po_0p35 l=180
X12 g2_s n1_s sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X13 g2_r n1_r sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X14 OUT_S VSS sky130_fd_pr__cap_mim_m3_1 w=13.435 l=13.435
X15 OUT_S VSS sky130_fd_pr__cap_mim_m3_1 w=13.435 l=13.435
X16 OUT_R VSS sky130_fd_pr__cap_mim_m3_1 w=13.435 l=13.435
X17 OUT_R VSS sky130_fd_pr__cap_mim_m3_1 w=13.435 l=13.435
X18 net_22_78_n17_08 VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.15
Cw0 VSS d2_s 4.1823e-15
Cw1 VSS net_n26_45_14_92 4.18227e-15
Cw2 g2_s n1_s 2.0731e-15
Cw3 net_22_78_n17_08 VSS 1.5e-16
.ends hci_integrator
