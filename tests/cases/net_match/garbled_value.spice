* A capacitor whose value is not a SPICE value.
.subckt garbled_value OUTA OUTB VSS
C0 OUTA VSS 1.50f
C1 OUTB VSS 1.5x
.ends
