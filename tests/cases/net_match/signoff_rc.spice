* wire, extracted by Magic
* Written by `signoff extract` with parasitics = "rc" from a test layout: a
* long met1 wire A to the gate of an nfet with source S and drain D.
* Every capacitor sits on a piece (NET__label...), none on A, S or D itself.
* A = 0.02516 (Cw0) + 0.03893 (Cw1) + 20.5699 (Cw2) = 20.63399 fF
* S = 0.03893 (Cw1) + 0.06879 (Cw3) + 0.1056  (Cw5) =  0.21332 fF
* D = 0.02516 (Cw0) + 0.06879 (Cw3) + 0.1056  (Cw4) =  0.19955 fF
.subckt wire A S D
X0 D__label2xt0 A__label0xt0 S__label1xt0 vsubs sky130_fd_pr__nfet_01v8 ad=3.6 pd=9.8 as=3.2 ps=9.6 w=4 l=0.3
Rw0 D D__label2xt0 54.8278
Rw1 S S__label1xt0 51.8278
Rw2 A A__label0xt0 582.283
Cw0 A__label0xt0 D__label2xt0 2.516e-17
Cw1 A__label0xt0 S__label1xt0 3.893e-17
Cw2 A__label0xt0 vsubs 2.05699e-14
Cw3 D__label2xt0 S__label1xt0 6.879e-17
Cw4 D__label2xt0 vsubs 1.056e-16
Cw5 S__label1xt0 vsubs 1.056e-16
.ends wire
