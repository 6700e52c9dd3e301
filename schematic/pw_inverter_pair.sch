v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {pw_inverter_pair: inverters A (MNA/MPA) and B (MNB/MPB)
W is the total width over all nf fingers (kit symbol nfet_01v8.sym / pfet_01v8.sym)} 120 -20 0 0 0.3 0.3 {}
N 220 -270 220 -225 {lab=OUTA}
N 220 -225 220 -180 {lab=OUTA}
N 220 -225 300 -225 {lab=OUTA}
N 220 -330 220 -370 {lab=VDD}
N 220 -300 260 -300 {lab=VDD}
N 220 -150 260 -150 {lab=VSS}
N 220 -120 220 -80 {lab=VSS}
N 140 -300 180 -300 {lab=GAP}
N 140 -150 180 -150 {lab=GAN}
N 520 -270 520 -225 {lab=OUTB}
N 520 -225 520 -180 {lab=OUTB}
N 520 -225 600 -225 {lab=OUTB}
N 520 -330 520 -370 {lab=VDD}
N 520 -300 560 -300 {lab=VDD}
N 520 -150 560 -150 {lab=VSS}
N 520 -120 520 -80 {lab=VSS}
N 440 -300 480 -300 {lab=GBP}
N 440 -150 480 -150 {lab=GBN}
C {devices/ipin.sym} 140 -150 0 0 {name=p_GAN lab=GAN}
C {devices/ipin.sym} 140 -300 0 0 {name=p_GAP lab=GAP}
C {devices/ipin.sym} 440 -150 0 0 {name=p_GBN lab=GBN}
C {devices/ipin.sym} 440 -300 0 0 {name=p_GBP lab=GBP}
C {devices/opin.sym} 300 -225 0 0 {name=p_OUTA lab=OUTA}
C {devices/opin.sym} 600 -225 0 0 {name=p_OUTB lab=OUTB}
C {devices/iopin.sym} 220 -370 3 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} 220 -80 1 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MPA
L=0.15
W=4.8
nf=4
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
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 0 {name=MNA
L=0.15
W=2.4
nf=4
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
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MPB
L=0.15
W=4.8
nf=4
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
C {sky130_fd_pr/nfet_01v8.sym} 500 -150 0 0 {name=MNB
L=0.15
W=2.4
nf=4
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
C {devices/lab_pin.sym} 260 -300 0 1 {name=l_OUTA_vddb lab=VDD}
C {devices/lab_pin.sym} 260 -150 0 1 {name=l_OUTA_vssb lab=VSS}
C {devices/lab_pin.sym} 560 -300 0 1 {name=l_OUTB_vddb lab=VDD}
C {devices/lab_pin.sym} 560 -150 0 1 {name=l_OUTB_vssb lab=VSS}
C {devices/lab_pin.sym} 520 -370 3 1 {name=l_OUTB_vdd lab=VDD}
C {devices/lab_pin.sym} 520 -80 1 1 {name=l_OUTB_vss lab=VSS}
