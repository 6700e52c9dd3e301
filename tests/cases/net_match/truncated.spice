* The .subckt is never closed: the file was cut short.
.subckt truncated OUTA OUTB VSS
C0 OUTA VSS 1.50f
C1 OUTB VSS 1.50f
