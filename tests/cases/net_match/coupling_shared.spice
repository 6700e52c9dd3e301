* Pairs coupled to one shared switching net, CLK.
* P: C(P_S,CLK) = 0.0500 (C0)   C(P_R,CLK) = 0.0478 (C1)   diff +0.0022
*    P_S = 0.0500 + 0.2000 (C2) = 0.2500
*    P_R = 0.0478 + 0.2032 (C3) = 0.2510                     diff -0.0010
* Q: C(Q_S,CLK) = 0.0300 (C4) + 0.0200 (C5, Q_S__1 to CLK__2) = 0.0500
*    C(Q_R,CLK) = 0.0480 (C6, written CLK first)              diff +0.0020
*    Q_S = 0.0500 + 0.2000 (C7) + 0.5000 (C10) = 0.7500
*    Q_R = 0.0480 + 0.2030 (C8) + 0.5000 (C11) = 0.7510      diff -0.0010
*    C9 (Q_SX) and C10, C11 (CLKB) are not couplings of Q to CLK.
* Z: no coupling to CLK. Z_S = Z_R = 0.3000 (C12, C13)
.subckt coupling_shared P_S P_R Q_S Q_R Z_S Z_R CLK VSS
C0 P_S CLK 0.0500f
C1 P_R CLK 0.0478f
C2 P_S VSS 0.2000f
C3 P_R VSS 0.2032f
C4 Q_S CLK 0.0300f
C5 Q_S__1 CLK__2 0.0200f
C6 CLK Q_R__3 0.0480f
C7 Q_S VSS 0.2000f
C8 Q_R VSS 0.2030f
C9 Q_SX CLK 1.0000f
C10 Q_S CLKB 0.5000f
C11 Q_R CLKB 0.5000f
C12 Z_S VSS 0.3000f
C13 Z_R VSS 0.3000f
C14 CLK VSS 2.0000f
.ends
