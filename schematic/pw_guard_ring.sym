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
P 4 5 -60 -40 60 -40 60 40 -60 40 -60 -40 {}
L 4 0 -60 0 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
T {VDD} -12 -36 0 0 0.2 0.2 {}
L 4 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {VSS} -12 22 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ND dir=inout}
T {ND} -55 -26 0 0 0.2 0.2 {}
L 4 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=PD dir=inout}
T {PD} 35 -26 0 0 0.2 0.2 {}
T {@symname} -55 -80 0 0 0.25 0.25 {}
T {@name} 55 50 0 1 0.25 0.25 {}
