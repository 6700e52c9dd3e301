* A capacitor card with one node missing.
.subckt garbled_nodes OUTA OUTB VSS
C0 OUTA VSS 1.50f
C1 OUTB 1.50f
.ends
