* An inductor card: not a card this check understands.
.subckt unknown_card OUTA OUTB VSS
C0 OUTA VSS 1.50f
C1 OUTB VSS 1.50f
L0 OUTA OUTB 1n
.ends
