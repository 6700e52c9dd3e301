* Pairs for the limits of budget.txt (g2 0.0021 fF, loose 0.05 fF).
* P_S = 0.2500 (C0)                 P_R = 0.2478 (C1)   diff +0.0022, over g2
* Q_S = 0.2500 (C2)                 Q_R = 0.2520 (C3)   diff -0.0020, within g2
* L_S = 0.5000 + 0.0400 = 0.5400    L_R = 0.5000 (C6)   diff +0.0400, within loose
* Q is nearer its limit (0.0020 of 0.0021) than L (0.0400 of 0.05).
.subckt pair_budget P_S P_R Q_S Q_R L_S L_R VSS
C0 P_S VSS 0.2500f
C1 P_R VSS 0.2478f
C2 Q_S VSS 0.2500f
C3 Q_R VSS 0.2520f
C4 L_S VSS 0.5000f
C5 L_S VSS 0.0400f
C6 L_R VSS 0.5000f
.ends
