* Magic's SPICE3 format writes **FLOATING after the value with no $.
.subckt garbled_floating OUTA OUTB VSS
C0 OUTA VSS 1.50f
C1 OUTB VSS 1.50f **FLOATING
.ends
