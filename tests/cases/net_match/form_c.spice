* the wire of form_rc.spice, written by hand in the form of a flat extraction
* with parasitics = "c": A = 20.57 fF, S = 0.22 fF, D = 0.20 fF, as there.
.subckt wire A S D
X0 D A S vsubs sky130_fd_pr__nfet_01v8 ad=3.6 pd=9.8 as=3.2 ps=9.6 w=4 l=0.3
Cw0 A D 3e-17
Cw1 A S 4e-17
Cw2 A vsubs 2.05e-14
Cw3 D S 7e-17
Cw4 D vsubs 1.0e-16
Cw5 S vsubs 1.1e-16
.ends wire
