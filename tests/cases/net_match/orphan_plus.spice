+ C9 OUTA VSS 9f
* A continuation line with no card before it.
.subckt orphan_plus OUTA OUTB VSS
C0 OUTA VSS 1.50f
C1 OUTB VSS 1.50f
.ends
