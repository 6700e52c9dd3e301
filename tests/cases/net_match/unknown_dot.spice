* An .include could bring in more capacitors: not understood.
.include more_caps.spice
.subckt unknown_dot OUTA OUTB VSS
C0 OUTA VSS 1.50f
C1 OUTB VSS 1.50f
.ends
