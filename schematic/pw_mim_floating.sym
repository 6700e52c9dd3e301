v {xschem version=3.4.7 file_version=1.2
* pw_mim_array: two matched MiM capacitors CA and CB to VSS; pins CA CB VSS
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
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=CA dir=inout}
T {CA} -55 -26 0 0 0.2 0.2 {}
L 4 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=CB dir=inout}
T {CB} 55 -26 0 1 0.2 0.2 {}
L 4 -20 40 -20 60 {}
B 5 -22.5 57.5 -17.5 62.5 {name=VBOT dir=inout}
T {VBOT} -32 22 0 0 0.2 0.2 {}
L 4 20 40 20 60 {}
B 5 17.5 57.5 22.5 62.5 {name=VSS dir=inout}
T {VSS} 8 22 0 0 0.2 0.2 {}
T {@symname} -55 -70 0 0 0.25 0.25 {}
T {@name} 55 60 0 1 0.25 0.25 {}
