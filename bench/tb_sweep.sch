v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {hci_sensor sweep testbench: threshold shift 0 to 100 mV on the stressed NMOS, with the sequence of the block's datasheet} -520 -520 0 0 0.4 0.4 {}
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
C {devices/code_shown.sym} 260 0 0 0 {name=sweep only_toplevel=false value="
* Start states: outputs set apart by .ic (no uic), bias nodes and V_TL at
* their sleep values unless the measure start overrides them
.param dvth=0 ic_s=0 ic_r=\{vdd\}
.param ic_vdds=0 ic_nb=0 ic_gr=0 ic_g2s=0 ic_g2r=0 ic_vref=\{vdd\} ic_vtl=\{vdd\}
.ic v(out_s)=\{ic_s\} v(out_r)=\{ic_r\}
.ic v(xdut.vdds)=\{ic_vdds\} v(xdut.nb)=\{ic_nb\} v(xdut.gr)=\{ic_gr\} v(xdut.g2_s)=\{ic_g2s\}
.ic v(xdut.g2_r)=\{ic_g2r\} v(xdut.vref)=\{ic_vref\} v(xdut.vtl)=\{ic_vtl\}
.option method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7

.control
set num_threads=1

* zero step from sleep, OUT_S low
tran 1n 1990n 0 200p
meas tran out_s1 find v(out_s) at=985n
meas tran out_r1 find v(out_r) at=985n
meas tran out_s2 find v(out_s) at=1985n
meas tran out_r2 find v(out_r) at=1985n
echo 0 $&out_s1 $&out_r1 $&out_s2 $&out_r2 > sweep.txt

* block figures of the zero step
meas tran vtl find v(xdut.vtl) at=960n
meas tran vdds_min min v(xdut.vdds) from=500n to=980n
meas tran idd avg i(vdd) from=500n to=980n
let vhigh = v(vdd)[0]
let discharge_v = vhigh - out_r1
let vtl_v = vtl
let vdds_droop_mv = 1000 * (vhigh - vdds_min)
let vdd_current_ua = -1e6 * idd
echo discharge_v = $&discharge_v
echo vtl_v = $&vtl_v
echo vdds_droop_mv = $&vdds_droop_mv
echo vdd_current_ua = $&vdd_current_ua

* measurement values of the bias nodes, before the precharge
meas tran b_vdds find v(xdut.vdds) at=435n
meas tran b_nb find v(xdut.nb) at=435n
meas tran b_gr find v(xdut.gr) at=435n
meas tran b_g2s find v(xdut.g2_s) at=435n
meas tran b_g2r find v(xdut.g2_r) at=435n
meas tran b_vref find v(xdut.vref) at=435n
meas tran b_vtl find v(xdut.vtl) at=435n
set s_vhigh = $&vhigh
set s_vdds = $&b_vdds
set s_nb = $&b_nb
set s_gr = $&b_gr
set s_g2s = $&b_g2s
set s_g2r = $&b_g2r
set s_vref = $&b_vref
set s_vtl = $&b_vtl

* threshold shift steps
foreach step 10 20 30 40 50 60 70 80 90 100
  let dvth_v = $step / 1000
  set dvth_s = $&dvth_v
  alterparam dvth = $dvth_s
  reset
  tran 1n 1990n 0 200p
  meas tran out_s1 find v(out_s) at=985n
  meas tran out_r1 find v(out_r) at=985n
  meas tran out_s2 find v(out_s) at=1985n
  meas tran out_r2 find v(out_r) at=1985n
  echo $dvth_s $&out_s1 $&out_r1 $&out_s2 $&out_r2 >> sweep.txt
end

* zero step from the other start states
alterparam dvth = 0
alterparam ic_s = $s_vhigh
alterparam ic_r = 0
reset
tran 1n 1990n 0 200p
meas tran out_s1 find v(out_s) at=985n
meas tran out_r1 find v(out_r) at=985n
meas tran out_s2 find v(out_s) at=1985n
meas tran out_r2 find v(out_r) at=1985n
echo sleep r_low $&out_s1 $&out_r1 $&out_s2 $&out_r2 > cases.txt

alterparam ic_vdds = $s_vdds
alterparam ic_nb = $s_nb
alterparam ic_gr = $s_gr
alterparam ic_g2s = $s_g2s
alterparam ic_g2r = $s_g2r
alterparam ic_vref = $s_vref
alterparam ic_vtl = $s_vtl
reset
tran 1n 1990n 0 200p
meas tran out_s1 find v(out_s) at=985n
meas tran out_r1 find v(out_r) at=985n
meas tran out_s2 find v(out_s) at=1985n
meas tran out_r2 find v(out_r) at=1985n
echo measure r_low $&out_s1 $&out_r1 $&out_s2 $&out_r2 >> cases.txt

alterparam ic_s = 0
alterparam ic_r = $s_vhigh
reset
tran 1n 1990n 0 200p
meas tran out_s1 find v(out_s) at=985n
meas tran out_r1 find v(out_r) at=985n
meas tran out_s2 find v(out_s) at=1985n
meas tran out_r2 find v(out_r) at=1985n
echo measure s_low $&out_s1 $&out_r1 $&out_s2 $&out_r2 >> cases.txt
.endc
"}
