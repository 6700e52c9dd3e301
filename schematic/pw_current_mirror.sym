v {xschem version=3.4.7 file_version=1.2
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
B 5 -92.5 -62.5 -87.5 -57.5 {name=IREF dir=inout}
T {IREF} -65 -66 0 0 0.2 0.2 {}
L 4 70 -60 90 -60 {}
B 5 87.5 -62.5 92.5 -57.5 {name=IOUT dir=inout}
T {IOUT} 65 -66 0 1 0.2 0.2 {}
L 4 70 -20 90 -20 {}
B 5 87.5 -22.5 92.5 -17.5 {name=PA dir=inout}
T {PA} 65 -26 0 1 0.2 0.2 {}
L 4 70 20 90 20 {}
B 5 87.5 17.5 92.5 22.5 {name=PB dir=inout}
T {PB} 65 14 0 1 0.2 0.2 {}
L 4 -90 20 -70 20 {}
B 5 -92.5 17.5 -87.5 22.5 {name=PG dir=inout}
T {PG} -65 14 0 0 0.2 0.2 {}
L 4 0 -110 0 -90 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=VDD dir=inout}
T {VDD} -12 -86 0 0 0.2 0.2 {}
L 4 0 90 0 110 {}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
T {VSS} -12 72 0 0 0.2 0.2 {}
T {@symname} -65 -130 0 0 0.25 0.25 {}
T {@name} 65 100 0 1 0.25 0.25 {}
