* Single nets against their own budget rows (tests/cases/net_match/budget.txt).
* vtl   = 300.00 + 200.01 = 500.01 fF, just over its 500 fF budget
* loose = 0.54 fF, a row with no budget_ff
* g2    = 0.25 fF, within its 0.256 fF budget
.subckt shared_nets vtl loose g2 VDD VSS
C0 vtl VSS 300f
C1 vtl VDD 200.01f
C2 loose VSS 0.54f
C3 g2 VSS 0.25f
.ends
