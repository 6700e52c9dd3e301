* OUTA is split into pieces by resistance extraction.
* OUTA              : C0 0.40 + C1 0.10 (to OUTA__1, counted once) = 0.50
* OUTA__1           : C2 0.30
* OUTA__12          : C3 0.20
* OUTA__label0xt0   : C4 0.15 (the form signoff extract writes)
* OUTA__x           : C5 0.05
* OUTA total = 0.40 + 0.10 + 0.30 + 0.20 + 0.15 + 0.05 = 1.20 fF
* Not pieces of OUTA: OUTAB (C6), OUTA_1 (C7), OUTA__ (C8), XOUTA__1 (C9).
* OUTB = C10 0.80 + C11 0.40 (OUTB__3 to OUTB__4, one piece to another) = 1.20 fF
.subckt pieces OUTA OUTB VSS
R0 OUTA OUTA__1 12.5
R1 OUTA__1 OUTA__12 3.1
C0 OUTA VSS 0.40f
C1 OUTA OUTA__1 0.10f
C2 OUTA__1 VSS 0.30f
C3 VSS OUTA__12 0.20f
C4 OUTA__label0xt0 VSS 0.15f
C5 OUTA__x VSS 0.05f
C6 OUTAB VSS 5.00f
C7 OUTA_1 VSS 5.00f
C8 OUTA__ VSS 5.00f
C9 XOUTA__1 VSS 5.00f
C10 OUTB VSS 0.80f
C11 OUTB__3 OUTB__4 0.40f
.ends
