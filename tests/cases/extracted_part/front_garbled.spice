* hci_front, extracted by Magic, with a capacitor card cut to one net
.subckt hci_front VDD VSS IN_SP IN_RP PU_B G_S G_R vdds n1_s n1_r
X0 inv_s G_S VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X1 inv_r G_R VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X2 inv_s IN_SP VDD VDD sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X3 inv_r IN_RP VDD VDD sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X4 inv_s PU_B VDD VDD sky130_fd_pr__pfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.15
X5 inv_r PU_B VDD VDD sky130_fd_pr__pfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.15
X6 sout_s inv_s n1_s n1_s sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29
+ as=0.58 ps=4.29 w=4 l=0.15
X7 sout_r inv_r n1_r n1_r sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.15
X8 vdds n1_s VSS sky130_fd_pr__res_high_po_0p35 l=8.32
X9 vdds n1_r VSS sky130_fd_pr__res_high_po_0p35 l=8.32
Cw0 G_R 1.97563e-15
Cw1 VSS inv_r 3.21495e-14
Cw2 VSS inv_s 3.2149e-14
.ends hci_front
