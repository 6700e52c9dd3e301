* wire, extracted by Magic
* The same layout as signoff_rc.spice, written with parasitics = "c".
* A = 20.63399 fF, S = 0.21332 fF, D = 0.19955 fF, as in signoff_rc.spice.
.subckt wire A S D
X0 D A S vsubs sky130_fd_pr__nfet_01v8 ad=3.6 pd=9.8 as=3.2 ps=9.6 w=4 l=0.3
Cw0 A D 2.516e-17
Cw1 A S 3.893e-17
Cw2 A vsubs 2.05699e-14
Cw3 D S 6.879e-17
Cw4 D vsubs 1.056e-16
Cw5 S vsubs 1.056e-16
.ends wire
