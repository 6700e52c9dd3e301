* OUTA and OUTB 0.09 fF apart.
* OUTA = 0.20 (C0, coupling) + 1.50 + 0.34 = 2.04 fF
* OUTB = 0.20 (C0, coupling) + 1.45 + 0.30 = 1.95 fF   diff +0.09 fF
.option scale=10m
.subckt pair_009 OUTA OUTB VDD VSS
X0 OUTA IN VSS VSS sky130_fd_pr__nfet_01v8 ad=36n pd=0.98m as=32n ps=0.96m w=400 l=30
C0 OUTA OUTB 0.20f
C1 OUTA VSS 1.50f
C2 OUTA VDD 0.34f
C3 OUTB VSS 1.45f
C4 OUTB VDD 0.30f
C5 IN VSS 3.00f
.ends
