* hci_sensor cut down to the front and integrator devices and the nets they share
.subckt hci_sensor VDD VSS IN_SN IN_SP IN_RN IN_RP PU_B SENSE_B PRE_B DRV_S DRV_R G_S G_R OUT_S OUT_R
*.PININFO VDD:B VSS:B IN_SN:I IN_SP:I IN_RN:I IN_RP:I PU_B:I SENSE_B:I PRE_B:I DRV_S:O DRV_R:O G_S:I G_R:I OUT_S:O OUT_R:O
XMmc_p1 clamp en VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 mult=1 m=1
XMhdr vdds SENSE_B VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=400 nf=80
+ mult=1 m=1
XMrep gr gr vdds vdds sky130_fd_pr__pfet_01v8 L=0.25 W=400 nf=100 mult=1 m=1
XMn0_s inv_s G_S VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=4
+ ad=0.58 as=0.87 mult=1 m=1
XMp0_s inv_s IN_SP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=4 mult=1 m=1
XMpu_s inv_s PU_B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=2 mult=1 m=1
XCinv_s inv_s VSS sky130_fd_pr__cap_mim_m3_1 W=10.64 L=10.64 MF=1 m=1
XMn1_s sout_s inv_s VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=2 mult=1 m=1
XMp1_s sout_s inv_s n1_s n1_s sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2
+ sa=0 sb=0 sd=0 mult=1 m=1
XR1_s n1_s vdds VSS sky130_fd_pr__res_high_po_0p35 L=8.32 mult=1 m=1
XCsemi_s sout_s VSS sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
XCc_s g2_s n1_s sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XRb_s gr g2_s VSS sky130_fd_pr__res_high_po_0p35 L=180 mult=1 m=1
XMp2_s d2_s g2_s vdds vdds sky130_fd_pr__pfet_01v8 L=0.25 W=4 nf=2
+ mult=1 m=1
XMn2_s d2_s d2_s VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 mult=1 m=1
XMn3_s OUT_S d2_s VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=4 mult=1 m=1
XMcl_s d2_s clamp VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=2 mult=1 m=1
XMpcharg_s OUT_S PRE_B VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=6 nf=2 mult=1 m=1
XCl_s OUT_S VSS sky130_fd_pr__cap_mim_m3_1 W=13.435 L=13.435 MF=2 m=2
XMn0_r inv_r G_R VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=4
+ ad=0.58 as=0.87 mult=1 m=1
XMp0_r inv_r IN_RP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=4 mult=1 m=1
XMpu_r inv_r PU_B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=2 mult=1 m=1
XCinv_r inv_r VSS sky130_fd_pr__cap_mim_m3_1 W=10.64 L=10.64 MF=1 m=1
XMn1_r sout_r inv_r VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=2 mult=1 m=1
XMp1_r sout_r inv_r n1_r n1_r sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2
+ sa=0 sb=0 sd=0 mult=1 m=1
XR1_r n1_r vdds VSS sky130_fd_pr__res_high_po_0p35 L=8.32 mult=1 m=1
XCsemi_r sout_r VSS sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 MF=1 m=1
XCc_r g2_r n1_r sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XRb_r gr g2_r VSS sky130_fd_pr__res_high_po_0p35 L=180 mult=1 m=1
XMp2_r d2_r g2_r vdds vdds sky130_fd_pr__pfet_01v8 L=0.25 W=4 nf=2
+ mult=1 m=1
XMn2_r d2_r d2_r VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 mult=1 m=1
XMn3_r OUT_R d2_r VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=4 mult=1 m=1
XMcl_r d2_r clamp VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=2 mult=1 m=1
XMpcharg_r OUT_R PRE_B VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=6 nf=2 mult=1 m=1
XCl_r OUT_R VSS sky130_fd_pr__cap_mim_m3_1 W=13.435 L=13.435 MF=2 m=2
.ends
.end
