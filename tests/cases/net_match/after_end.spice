* A card after .end.
.subckt after_end OUTA OUTB VSS
C0 OUTA VSS 1.50f
C1 OUTB VSS 1.50f
.ends
.end
C2 OUTA VSS 9f
