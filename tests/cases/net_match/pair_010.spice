* OUTA and OUTB exactly 0.10 fF apart, on the default limit.
* OUTA = 1.73 fF, OUTB = 1.63 fF (1.73 - 1.63 is not exactly 0.1 in binary)
.subckt pair_010 OUTA OUTB VSS
C1 OUTA VSS 1.73f
C2 OUTB VSS 1.63f
.ends
