* Two subcircuits: not a flat netlist, net names are local to each.
.subckt inner OUTA VSS
C0 OUTA VSS 0.50f
.ends
.subckt two_subckts OUTA OUTB VSS
X0 OUTA VSS inner
C1 OUTA VSS 1.00f
C2 OUTB VSS 1.50f
.ends
