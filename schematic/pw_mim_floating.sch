v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {pw_mim_floating: capacitors CA and CB, two 15.65 x 15.65 um units each (MF=2)
top plate c0 on CA or CB, bottom plates c1 on VBOT, shield on VSS} 120 -20 0 0 0.3 0.3 {}
N 200 -230 200 -280 {lab=CA}
N 200 -170 200 -120 {lab=VBOT}
N 400 -230 400 -280 {lab=CB}
N 400 -170 400 -120 {lab=VBOT}
C {devices/iopin.sym} 200 -280 3 0 {name=p_CA lab=CA}
C {devices/iopin.sym} 400 -280 3 0 {name=p_CB lab=CB}
C {devices/iopin.sym} 200 -120 1 0 {name=p_VBOT lab=VBOT}
C {devices/iopin.sym} 600 -120 1 0 {name=p_VSS lab=VSS}
C {devices/lab_pin.sym} 400 -120 1 1 {name=l_CB_vbot lab=VBOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -200 0 0 {name=CA1
model=cap_mim_m3_1
W=15.65
L=15.65
MF=2
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -200 0 0 {name=CB1
model=cap_mim_m3_1
W=15.65
L=15.65
MF=2
spiceprefix=X
}
