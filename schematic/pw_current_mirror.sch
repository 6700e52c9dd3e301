v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {pw_current_mirror: NMOS 1:8 mirror (MREF diode-connected, MOUT in 8 slots)
and PMOS matched pair (MPA, MPB in 4 slots each), L = 0.5 um, 1 um fingers
W is the total width over all nf fingers (kit symbol nfet_01v8.sym / pfet_01v8.sym)} 80 -620 0 0 0.3 0.3 {}
N 220 -180 220 -220 {lab=IREF}
C {devices/lab_pin.sym} 220 -220 3 0 {name=l_MREF_d sig_type=std_logic lab=IREF}
N 180 -150 140 -150 {lab=IREF}
C {devices/lab_pin.sym} 140 -150 0 0 {name=l_MREF_g sig_type=std_logic lab=IREF}
N 220 -120 220 -80 {lab=VSS}
C {devices/lab_pin.sym} 220 -80 1 0 {name=l_MREF_s sig_type=std_logic lab=VSS}
N 220 -150 260 -150 {lab=VSS}
C {devices/lab_pin.sym} 260 -150 2 0 {name=l_MREF_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 0 {name=MREF
L=0.5
W=2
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
N 520 -180 520 -220 {lab=IOUT}
C {devices/lab_pin.sym} 520 -220 3 0 {name=l_MOUT_d sig_type=std_logic lab=IOUT}
N 480 -150 440 -150 {lab=IREF}
C {devices/lab_pin.sym} 440 -150 0 0 {name=l_MOUT_g sig_type=std_logic lab=IREF}
N 520 -120 520 -80 {lab=VSS}
C {devices/lab_pin.sym} 520 -80 1 0 {name=l_MOUT_s sig_type=std_logic lab=VSS}
N 520 -150 560 -150 {lab=VSS}
C {devices/lab_pin.sym} 560 -150 2 0 {name=l_MOUT_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -150 0 0 {name=MOUT
L=0.5
W=16
nf=16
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
N 220 -430 220 -470 {lab=VDD}
C {devices/lab_pin.sym} 220 -470 3 0 {name=l_MPA_s sig_type=std_logic lab=VDD}
N 180 -400 140 -400 {lab=PG}
C {devices/lab_pin.sym} 140 -400 0 0 {name=l_MPA_g sig_type=std_logic lab=PG}
N 220 -370 220 -330 {lab=PA}
C {devices/lab_pin.sym} 220 -330 1 0 {name=l_MPA_d sig_type=std_logic lab=PA}
N 220 -400 260 -400 {lab=VDD}
C {devices/lab_pin.sym} 260 -400 2 0 {name=l_MPA_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MPA
L=0.5
W=8
nf=8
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
N 520 -430 520 -470 {lab=VDD}
C {devices/lab_pin.sym} 520 -470 3 0 {name=l_MPB_s sig_type=std_logic lab=VDD}
N 480 -400 440 -400 {lab=PG}
C {devices/lab_pin.sym} 440 -400 0 0 {name=l_MPB_g sig_type=std_logic lab=PG}
N 520 -370 520 -330 {lab=PB}
C {devices/lab_pin.sym} 520 -330 1 0 {name=l_MPB_d sig_type=std_logic lab=PB}
N 520 -400 560 -400 {lab=VDD}
C {devices/lab_pin.sym} 560 -400 2 0 {name=l_MPB_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=MPB
L=0.5
W=8
nf=8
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
N 760 -500 820 -500 {lab=IREF}
C {devices/iopin.sym} 760 -500 0 1 {name=p_IREF lab=IREF}
C {devices/lab_pin.sym} 820 -500 0 1 {name=l_IREF sig_type=std_logic lab=IREF}
N 760 -440 820 -440 {lab=IOUT}
C {devices/iopin.sym} 760 -440 0 1 {name=p_IOUT lab=IOUT}
C {devices/lab_pin.sym} 820 -440 0 1 {name=l_IOUT sig_type=std_logic lab=IOUT}
N 760 -380 820 -380 {lab=PA}
C {devices/iopin.sym} 760 -380 0 1 {name=p_PA lab=PA}
C {devices/lab_pin.sym} 820 -380 0 1 {name=l_PA sig_type=std_logic lab=PA}
N 760 -320 820 -320 {lab=PB}
C {devices/iopin.sym} 760 -320 0 1 {name=p_PB lab=PB}
C {devices/lab_pin.sym} 820 -320 0 1 {name=l_PB sig_type=std_logic lab=PB}
N 760 -260 820 -260 {lab=PG}
C {devices/iopin.sym} 760 -260 0 1 {name=p_PG lab=PG}
C {devices/lab_pin.sym} 820 -260 0 1 {name=l_PG sig_type=std_logic lab=PG}
N 760 -200 820 -200 {lab=VDD}
C {devices/iopin.sym} 760 -200 0 1 {name=p_VDD lab=VDD}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l_VDD sig_type=std_logic lab=VDD}
N 760 -140 820 -140 {lab=VSS}
C {devices/iopin.sym} 760 -140 0 1 {name=p_VSS lab=VSS}
C {devices/lab_pin.sym} 820 -140 0 1 {name=l_VSS sig_type=std_logic lab=VSS}
