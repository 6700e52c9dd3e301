* Pairs coupled to twin switching nets SW_S and SW_R. Direct is C(a,SW_S)
* against C(b,SW_R), crossed is C(a,SW_R) against C(b,SW_S).
*      direct                        crossed
* D: 0.0300 (C0)  0.0278 (C1) +0.0022   0.0100 (C2)  0.0100 (C3)  +0.0000
* E: 0.0300 (C6)  0.0280 (C7) +0.0020   0.0100 (C8)  0.0100 (C9)  +0.0000
* X: 0.0300 (C12) 0.0300 (C13) +0.0000  0.0100 (C14) 0.0122 (C15) -0.0022
* Y: 0.0300 (C18) 0.0300 (C19) +0.0000  0.0100 (C20) 0.0120 (C21) -0.0020
* Totals:
*   D_S = 0.0300 + 0.0100 + 0.2000 (C4)  = 0.2400
*   D_R = 0.0278 + 0.0100 + 0.2032 (C5)  = 0.2410   diff -0.0010
*   E_S = 0.0300 + 0.0100 + 0.2000 (C10) = 0.2400
*   E_R = 0.0280 + 0.0100 + 0.2030 (C11) = 0.2410   diff -0.0010
*   X_S = 0.0300 + 0.0100 + 0.2012 (C16) = 0.2412
*   X_R = 0.0300 + 0.0122 + 0.2000 (C17) = 0.2422   diff -0.0010
*   Y_S = 0.0300 + 0.0100 + 0.2010 (C22) = 0.2410
*   Y_R = 0.0300 + 0.0120 + 0.2000 (C23) = 0.2420   diff -0.0010
*   SW_S = 0.0300 + 0.0100 + 0.0300 + 0.0100 + 0.0300 + 0.0122 + 0.0300
*          + 0.0120 + 1.0000 (C24) = 1.1642
*   SW_R = 0.0278 + 0.0100 + 0.0280 + 0.0100 + 0.0300 + 0.0100 + 0.0300
*          + 0.0100 + 1.0074 (C25) = 1.1632          diff +0.0010
.subckt coupling_twin D_S D_R E_S E_R X_S X_R Y_S Y_R SW_S SW_R VSS
C0 D_S SW_S 0.0300f
C1 D_R SW_R 0.0278f
C2 D_S SW_R 0.0100f
C3 D_R SW_S 0.0100f
C4 D_S VSS 0.2000f
C5 D_R VSS 0.2032f
C6 E_S SW_S 0.0300f
C7 E_R SW_R 0.0280f
C8 E_S SW_R 0.0100f
C9 E_R SW_S 0.0100f
C10 E_S VSS 0.2000f
C11 E_R VSS 0.2030f
C12 X_S SW_S 0.0300f
C13 X_R SW_R 0.0300f
C14 X_S SW_R 0.0100f
C15 X_R SW_S 0.0122f
C16 X_S VSS 0.2012f
C17 X_R VSS 0.2000f
C18 Y_S SW_S 0.0300f
C19 Y_R SW_R 0.0300f
C20 Y_S SW_R 0.0100f
C21 Y_R SW_S 0.0120f
C22 Y_S VSS 0.2010f
C23 Y_R VSS 0.2000f
C24 SW_S VSS 1.0000f
C25 SW_R VSS 1.0074f
.ends
