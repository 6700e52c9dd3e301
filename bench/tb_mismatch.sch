v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {hci_sensor mismatch testbench: threshold shift of 0 and 50 mV on the stressed NMOS, one mismatch sample a run} -520 -520 0 0 0.4 0.4 {}
C {hci_sensor.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 0 -290 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 290 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -140 -240 0 0 {name=l3 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} -140 -200 0 0 {name=l4 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} -140 -160 0 0 {name=l5 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} -140 -120 0 0 {name=l6 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} -140 -80 0 0 {name=l7 sig_type=std_logic lab=pu_b}
C {devices/lab_pin.sym} -140 -40 0 0 {name=l8 sig_type=std_logic lab=sense_b}
C {devices/lab_pin.sym} -140 0 0 0 {name=l9 sig_type=std_logic lab=pre_b}
C {devices/lab_pin.sym} -140 40 0 0 {name=l10 sig_type=std_logic lab=g_s}
C {devices/lab_pin.sym} -140 80 0 0 {name=l11 sig_type=std_logic lab=drv_r}
C {devices/lab_pin.sym} 140 -240 0 1 {name=l12 sig_type=std_logic lab=drv_s}
C {devices/lab_pin.sym} 140 -200 0 1 {name=l13 sig_type=std_logic lab=drv_r}
C {devices/lab_pin.sym} 140 -160 0 1 {name=l14 sig_type=std_logic lab=out_s}
C {devices/lab_pin.sym} 140 -120 0 1 {name=l15 sig_type=std_logic lab=out_r}
T {supply} -520 -420 0 0 0.3 0.3 {}
C {devices/vsource.sym} -480 -340 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -480 -370 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -480 -310 0 0 {name=l21 sig_type=std_logic lab=0}
T {test signal from t_wake = 500 ns, 24 pulses, 300 ps edges} -520 -260 0 0 0.3 0.3 {}
C {devices/vsource.sym} -480 -180 0 0 {name=Vtest value="PULSE(0 \{vdd\} 500n 300p 300p 9.7n 20n 24)" savecurrent=false}
C {devices/lab_pin.sym} -480 -210 0 0 {name=l22 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} -480 -150 0 0 {name=l23 sig_type=std_logic lab=0}
T {PMOS gates at VDD in sleep, low from park} -520 -100 0 0 0.3 0.3 {}
C {devices/vsource.sym} -480 -20 0 0 {name=Vpark value="PWL(0 \{vdd\} 5n \{vdd\} 5.3n 0)" savecurrent=false}
C {devices/lab_pin.sym} -480 -50 0 0 {name=l24 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} -480 10 0 0 {name=l25 sig_type=std_logic lab=in_n}
T {modes: PU_B high from park, SENSE_B low 10 to 980 ns, PRE_B low 440 to 490 ns} -520 60 0 0 0.3 0.3 {}
C {devices/vsource.sym} -480 140 0 0 {name=Vpu value="PWL(0 0 5n 0 5.3n \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -480 110 0 0 {name=l26 sig_type=std_logic lab=pu_b}
C {devices/lab_pin.sym} -480 170 0 0 {name=l27 sig_type=std_logic lab=0}
C {devices/vsource.sym} -380 140 0 0 {name=Vsense value="PWL(0 \{vdd\} 10n \{vdd\} 10.3n 0 980n 0 980.3n \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -380 110 0 0 {name=l28 sig_type=std_logic lab=sense_b}
C {devices/lab_pin.sym} -380 170 0 0 {name=l29 sig_type=std_logic lab=0}
C {devices/vsource.sym} -280 140 0 0 {name=Vpre value="PWL(0 \{vdd\} 440n \{vdd\} 440.3n 0 490n 0 490.3n \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -280 110 0 0 {name=l30 sig_type=std_logic lab=pre_b}
C {devices/lab_pin.sym} -280 170 0 0 {name=l31 sig_type=std_logic lab=0}
T {ageing source on the stressed NMOS gate} 260 -420 0 0 0.3 0.3 {}
C {devices/vsource.sym} 300 -340 0 0 {name=Vage value="dc \{dvth\}" savecurrent=false}
C {devices/lab_pin.sym} 300 -370 0 0 {name=l32 sig_type=std_logic lab=drv_s}
C {devices/lab_pin.sym} 300 -310 0 0 {name=l33 sig_type=std_logic lab=g_s}
T {output load of the port table} 260 -220 0 0 0.3 0.3 {}
C {devices/capa.sym} 300 -140 0 0 {name=Cload_s value=100f m=1}
C {devices/lab_pin.sym} 300 -170 0 0 {name=l34 sig_type=std_logic lab=out_s}
C {devices/lab_pin.sym} 300 -110 0 0 {name=l35 sig_type=std_logic lab=0}
C {devices/isource.sym} 380 -140 0 0 {name=Ileak_s value=1n}
C {devices/lab_pin.sym} 380 -170 0 0 {name=l36 sig_type=std_logic lab=out_s}
C {devices/lab_pin.sym} 380 -110 0 0 {name=l37 sig_type=std_logic lab=0}
C {devices/capa.sym} 460 -140 0 0 {name=Cload_r value=100f m=1}
C {devices/lab_pin.sym} 460 -170 0 0 {name=l38 sig_type=std_logic lab=out_r}
C {devices/lab_pin.sym} 460 -110 0 0 {name=l39 sig_type=std_logic lab=0}
C {devices/isource.sym} 540 -140 0 0 {name=Ileak_r value=1n}
C {devices/lab_pin.sym} 540 -170 0 0 {name=l40 sig_type=std_logic lab=out_r}
C {devices/lab_pin.sym} 540 -110 0 0 {name=l41 sig_type=std_logic lab=0}
C {devices/code_shown.sym} 260 0 0 0 {name=mismatch only_toplevel=false value="
* Sleep start with OUT_S low, as the zero step of the sweep
.param dvth=0 ic_s=0 ic_r=\{vdd\}
.ic v(out_s)=\{ic_s\} v(out_r)=\{ic_r\}
.ic v(xdut.vdds)=0 v(xdut.nb)=0 v(xdut.gr)=0 v(xdut.g2_s)=0
.ic v(xdut.g2_r)=0 v(xdut.vref)=\{vdd\} v(xdut.vtl)=\{vdd\}
.option method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7

.control
set num_threads=1

* zero step
tran 1n 1990n 0 200p
meas tran out_s1 find v(out_s) at=985n
meas tran out_r1 find v(out_r) at=985n
meas tran out_s2 find v(out_s) at=1985n
meas tran out_r2 find v(out_r) at=1985n
echo 0 $&out_s1 $&out_r1 $&out_s2 $&out_r2 > mismatch.txt
meas tran vtl find v(xdut.vtl) at=960n
let vtl_mv = 1000 * vtl
echo vtl_mv = $&vtl_mv

* 50 mV step on the same sample
alterparam dvth = 0.05
reset
tran 1n 1990n 0 200p
meas tran out_s1 find v(out_s) at=985n
meas tran out_r1 find v(out_r) at=985n
meas tran out_s2 find v(out_s) at=1985n
meas tran out_r2 find v(out_r) at=1985n
echo 0.05 $&out_s1 $&out_r1 $&out_s2 $&out_r2 >> mismatch.txt
.endc
"}
