* No .subckt at all: cards at the top level, as ext2spice writes without
* "subcircuit top". A = 1.10 fF, B = 1.05 fF.
.option scale=10m
C0 A B 0.05f
C1 A 0 1.05f
C2 B 0 1.00f
