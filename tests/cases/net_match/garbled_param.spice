* A parameter after the value has no defined meaning here.
.subckt garbled_param OUTA OUTB VSS
C0 OUTA VSS 1.50f
C1 OUTB VSS 0.75f m=2
.ends
