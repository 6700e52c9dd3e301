* Pieces named the way Magic 8.3's extresist names them (A.t0), which this
* check does not read as pieces of A.
.subckt magic_pieces A B VSS
R0 A A.t0 582.3
C0 A VSS 1.00f
C1 A.t0 VSS 0.20f
C2 B VSS 1.00f
.ends
