v {xschem version=3.4.7 file_version=1.2
* pw_inverter_pair: two CMOS inverters A and B; pins GAN GAP GBN GBP OUTA OUTB VDD VSS
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -70 -90 70 -90 70 90 -70 90 -70 -90 {}
L 4 -90 -60 -70 -60 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=GAN dir=in}
T {GAN} -65 -66 0 0 0.2 0.2 {}
L 4 -90 -20 -70 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=GAP dir=in}
T {GAP} -65 -26 0 0 0.2 0.2 {}
L 4 -90 20 -70 20 {}
B 5 -92.5 17.5 -87.5 22.5 {name=GBN dir=in}
T {GBN} -65 14 0 0 0.2 0.2 {}
L 4 -90 60 -70 60 {}
B 5 -92.5 57.5 -87.5 62.5 {name=GBP dir=in}
T {GBP} -65 54 0 0 0.2 0.2 {}
L 4 70 -20 90 -20 {}
B 5 87.5 -22.5 92.5 -17.5 {name=OUTA dir=out}
T {OUTA} 65 -26 0 1 0.2 0.2 {}
L 4 70 20 90 20 {}
B 5 87.5 17.5 92.5 22.5 {name=OUTB dir=out}
T {OUTB} 65 14 0 1 0.2 0.2 {}
L 4 0 -110 0 -90 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=VDD dir=inout}
T {VDD} -12 -86 0 0 0.2 0.2 {}
L 4 0 90 0 110 {}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
T {VSS} -12 72 0 0 0.2 0.2 {}
T {@symname} -65 -130 0 0 0.25 0.25 {}
T {@name} 65 100 0 1 0.25 0.25 {}
