* Mmo_p_s alone: its drawn source is vtl, its drain DRV_S
.subckt hci_sensor VDD VSS IN_SN IN_SP IN_RN IN_RP PU_B SENSE_B PRE_B DRV_S DRV_R G_S G_R OUT_S OUT_R
XMmo_p_s DRV_S pg_s vtl VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XR1_s n1_s vdds VSS sky130_fd_pr__res_high_po_0p35 L=8.32 mult=1 m=1
.ends
