v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {pw_guard_ring: a diode-connected NMOS in a p-tap ring on VSS,
a diode-connected PMOS in an n-tap ring (own n-well) on VDD} 80 -420 0 0 0.3 0.3 {}
N 220 -120 220 -80 {lab=VSS}
N 220 -150 260 -150 {lab=VSS}
N 220 -180 220 -220 {lab=ND}
N 150 -150 180 -150 {lab=ND}
N 150 -220 220 -220 {lab=ND}
N 150 -220 150 -150 {lab=ND}
N 520 -330 520 -370 {lab=VDD}
N 520 -300 560 -300 {lab=VDD}
N 520 -270 520 -230 {lab=PD}
N 450 -300 480 -300 {lab=PD}
N 450 -230 520 -230 {lab=PD}
N 450 -300 450 -230 {lab=PD}
C {devices/lab_pin.sym} 260 -150 2 0 {name=l_VSS sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 -300 2 0 {name=l_VDD sig_type=std_logic lab=VDD}
C {devices/iopin.sym} 520 -370 3 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} 220 -80 1 0 {name=p_VSS lab=VSS}
C {devices/iopin.sym} 220 -220 3 0 {name=p_ND lab=ND}
C {devices/iopin.sym} 520 -230 1 0 {name=p_PD lab=PD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 0 {name=MN1
L=0.15
W=2.0
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MP1
L=0.15
W=2.0
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
