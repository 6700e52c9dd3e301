* Cut-down hci_sensor: g2 and OUT of both branches, vtl, a line continued
* with +, and a second subcircuit after it
.subckt hci_sensor VDD VSS G_S G_R OUT_S OUT_R
XMp2_s d2_s g2_s vdds vdds sky130_fd_pr__pfet_01v8 L=0.25 W=4 nf=1
+ m=1
XMp2_r d2_r g2_r vdds vdds sky130_fd_pr__pfet_01v8 L=0.25 W=4 nf=1 m=1
XMn3_s OUT_S d2_s VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 m=1
XMn3_r OUT_R d2_r VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 m=1
XMo2 vtl vtl tail VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
.ends
.subckt other a b
R1 a b 1k
.ends
