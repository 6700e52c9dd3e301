* Cut-down block: both semi-inverter NMOS, a PMOS on the same gate net as
* Mn1_s, the stressed inverter NMOS, a driver PMOS and two non-FETs
.subckt block VDD VSS G_S inv_s inv_r pg_s vtl DRV_S OUT_S
XMn0_s inv_s G_S VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 m=1
XMn1_s sout_s inv_s VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29
+ pd=2.58 ps=2.58 m=1
XMn1_r sout_r inv_r VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMp1_s sout_s inv_s n1_s n1_s sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 m=1
XMmo_p_s DRV_S pg_s vtl VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=2 m=1
XR1_s n1_s VDD VSS sky130_fd_pr__res_high_po_0p35 L=8.32 mult=1 m=1
XCl_s OUT_S VSS sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1
.ends
