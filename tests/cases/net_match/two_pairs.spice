* Two pairs: A/B 0.05 fF apart (within 0.1), C/D 0.30 fF apart (over).
* A = 1.00 + 0.25 = 1.25 fF, B = 1.20 fF          diff +0.05
* C = 2.00 fF, D = 2.00 + 0.30 = 2.30 fF          diff -0.30
.subckt two_pairs A B C D VSS
C0 A VSS 1.00f
C1 A C 0.25f
C2 B VSS 1.20f
C3 C VSS 1.75f
C4 D VSS 2.00f
C5 D VSS 0.30f
.ends
