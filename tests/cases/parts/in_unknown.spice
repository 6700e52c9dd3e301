** first stage with an ideal capacitor
.subckt in VDD VSS A mid2
XM1 mid A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XM2 mid A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
XR1 mid2 mid VSS sky130_fd_pr__res_high_po_0p35 L=8.32 mult=1 m=1
C1 mid VSS 1f
.ends
