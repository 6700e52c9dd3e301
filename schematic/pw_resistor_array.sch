v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {pw_resistor_array: two res_high_po_0p35 resistors RA and RB of four 8.32 um strips each,
end dummies shorted to VSS (not drawn here)} 40 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 100 0 0 {name=RA1
L=8.32
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 180 100 140 100 {lab=VSS}
C {devices/lab_pin.sym} 140 100 0 0 {name=l1 sig_type=std_logic lab=VSS}
N 200 130 200 150 {lab=RA_1}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 180 0 0 {name=RA2
L=8.32
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 180 180 140 180 {lab=VSS}
C {devices/lab_pin.sym} 140 180 0 0 {name=l2 sig_type=std_logic lab=VSS}
N 200 210 200 230 {lab=RA_2}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 260 0 0 {name=RA3
L=8.32
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 180 260 140 260 {lab=VSS}
C {devices/lab_pin.sym} 140 260 0 0 {name=l3 sig_type=std_logic lab=VSS}
N 200 290 200 310 {lab=RA_3}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 340 0 0 {name=RA4
L=8.32
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 180 340 140 340 {lab=VSS}
C {devices/lab_pin.sym} 140 340 0 0 {name=l4 sig_type=std_logic lab=VSS}
N 200 70 200 40 {lab=A1}
C {devices/iopin.sym} 200 40 3 0 {name=p_A1 lab=A1}
N 200 370 200 400 {lab=A2}
C {devices/iopin.sym} 200 400 1 0 {name=p_A2 lab=A2}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 100 0 0 {name=RB1
L=8.32
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 480 100 440 100 {lab=VSS}
C {devices/lab_pin.sym} 440 100 0 0 {name=l5 sig_type=std_logic lab=VSS}
N 500 130 500 150 {lab=RB_1}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 180 0 0 {name=RB2
L=8.32
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 480 180 440 180 {lab=VSS}
C {devices/lab_pin.sym} 440 180 0 0 {name=l6 sig_type=std_logic lab=VSS}
N 500 210 500 230 {lab=RB_2}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 260 0 0 {name=RB3
L=8.32
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 480 260 440 260 {lab=VSS}
C {devices/lab_pin.sym} 440 260 0 0 {name=l7 sig_type=std_logic lab=VSS}
N 500 290 500 310 {lab=RB_3}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 340 0 0 {name=RB4
L=8.32
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 480 340 440 340 {lab=VSS}
C {devices/lab_pin.sym} 440 340 0 0 {name=l8 sig_type=std_logic lab=VSS}
N 500 70 500 40 {lab=B1}
C {devices/iopin.sym} 500 40 3 0 {name=p_B1 lab=B1}
N 500 370 500 400 {lab=B2}
C {devices/iopin.sym} 500 400 1 0 {name=p_B2 lab=B2}
C {devices/iopin.sym} 100 500 0 0 {name=p_VSS lab=VSS}
N 100 500 140 500 {lab=VSS}
C {devices/lab_pin.sym} 140 500 2 0 {name=l_vss sig_type=std_logic lab=VSS}
