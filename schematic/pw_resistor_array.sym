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
P 4 5 -60 -60 60 -60 60 60 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=A1 dir=inout}
T {A1} -55 -46 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=A2 dir=inout}
T {A2} -55 -6 0 0 0.2 0.2 {}
L 4 60 -40 80 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=B1 dir=inout}
T {B1} 35 -46 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=B2 dir=inout}
T {B2} 35 -6 0 0 0.2 0.2 {}
L 4 0 60 0 80 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {VSS} -12 42 0 0 0.2 0.2 {}
T {@symname} -55 -80 0 0 0.25 0.25 {}
T {@name} 55 70 0 1 0.25 0.25 {}
