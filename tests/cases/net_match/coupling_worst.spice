* One pair with two unequal couplings, and a second pair with none.
* W: C(W_S,CLK)  = 0.0400 (C0)   C(W_R,CLK)  = 0.0390 (C1)   diff +0.0010
*    C(W_S,SW_S) = 0.0200 (C2)   C(W_R,SW_R) = 0.0185 (C3)   diff +0.0015
*    crossed C(W_S,SW_R) = C(W_R,SW_S) = 0
*    W_S = 0.0400 + 0.0200 + 1.0000 (C4) = 1.0600
*    W_R = 0.0390 + 0.0185 + 1.0020 (C5) = 1.0595             diff +0.0005
* V: V_S = 0.5008 (C6), V_R = 0.5000 (C7)                     diff +0.0008
*    no coupling to CLK, SW_S or SW_R
.subckt coupling_worst W_S W_R V_S V_R CLK SW_S SW_R VSS
C0 W_S CLK 0.0400f
C1 W_R CLK 0.0390f
C2 W_S SW_S 0.0200f
C3 W_R SW_R 0.0185f
C4 W_S VSS 1.0000f
C5 W_R VSS 1.0020f
C6 V_S VSS 0.5008f
C7 V_R VSS 0.5000f
C8 CLK VSS 2.0000f
C9 SW_S VSS 1.0000f
C10 SW_R VSS 1.0000f
.ends
