* wire with resistance pieces, written by hand in the form of a flat extraction
* with parasitics = "rc": a met1 wire A to the gate of an nfet with source S
* and drain D. Every capacitor sits on a piece (NET__label...), none on A, S or D.
* A = 0.03 (Cw0) + 0.04 (Cw1) + 20.5 (Cw2) = 20.57 fF
* S = 0.04 (Cw1) + 0.07 (Cw3) + 0.11 (Cw5) =  0.22 fF
* D = 0.03 (Cw0) + 0.07 (Cw3) + 0.10 (Cw4) =  0.20 fF
.subckt wire A S D
X0 D__label2xt0 A__label0xt0 S__label1xt0 vsubs sky130_fd_pr__nfet_01v8 ad=3.6 pd=9.8 as=3.2 ps=9.6 w=4 l=0.3
Rw0 D D__label2xt0 55.0
Rw1 S S__label1xt0 52.0
Rw2 A A__label0xt0 580.0
Cw0 A__label0xt0 D__label2xt0 3e-17
Cw1 A__label0xt0 S__label1xt0 4e-17
Cw2 A__label0xt0 vsubs 2.05e-14
Cw3 D__label2xt0 S__label1xt0 7e-17
Cw4 D__label2xt0 vsubs 1.0e-16
Cw5 S__label1xt0 vsubs 1.1e-16
.ends wire
