v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {hci_sensor supply testbench: VDD current of the block in every mode, stress clock and test signal at 50 MHz} -520 -520 0 0 0.4 0.4 {}
C {hci_sensor.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 0 -290 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 290 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -140 -240 0 0 {name=l3 sig_type=std_logic lab=in_sn}
C {devices/lab_pin.sym} -140 -200 0 0 {name=l4 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} -140 -160 0 0 {name=l5 sig_type=std_logic lab=in_rn}
C {devices/lab_pin.sym} -140 -120 0 0 {name=l6 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} -140 -80 0 0 {name=l7 sig_type=std_logic lab=pu_b}
C {devices/lab_pin.sym} -140 -40 0 0 {name=l8 sig_type=std_logic lab=sense_b}
C {devices/lab_pin.sym} -140 0 0 0 {name=l9 sig_type=std_logic lab=pre_b}
C {devices/lab_pin.sym} -140 40 0 0 {name=l10 sig_type=std_logic lab=g_s}
C {devices/lab_pin.sym} -140 80 0 0 {name=l11 sig_type=std_logic lab=g_r}
C {devices/lab_pin.sym} 140 -240 0 1 {name=l12 sig_type=std_logic lab=g_s}
C {devices/lab_pin.sym} 140 -200 0 1 {name=l13 sig_type=std_logic lab=g_r}
C {devices/lab_pin.sym} 140 -160 0 1 {name=l14 sig_type=std_logic lab=out_s}
C {devices/lab_pin.sym} 140 -120 0 1 {name=l15 sig_type=std_logic lab=out_r}
T {block supply, the only source that the currents count} -520 -420 0 0 0.3 0.3 {}
C {devices/vsource.sym} -480 -340 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -480 -370 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -480 -310 0 0 {name=l21 sig_type=std_logic lab=0}
T {test signal from 1090 ns, 24 pulses, 300 ps edges} -520 -260 0 0 0.3 0.3 {}
C {devices/vsource.sym} -480 -180 0 0 {name=Vtest value="PULSE(0 \{vdd\} 1090n 300p 300p 9.7n 20n 24)" savecurrent=false}
C {devices/lab_pin.sym} -480 -210 0 0 {name=l22 sig_type=std_logic lab=in_rn}
C {devices/lab_pin.sym} -480 -150 0 0 {name=l23 sig_type=std_logic lab=0}
T {stress clock from 100 ns, 10 pulses, on IN_SN and PU_B} -300 -260 0 0 0.3 0.3 {}
C {devices/vsource.sym} -260 -180 0 0 {name=Vclk value="PULSE(0 \{vdd\} 100n 300p 300p 9.7n 20n 10)" savecurrent=false}
C {devices/lab_pin.sym} -260 -210 0 0 {name=l24 sig_type=std_logic lab=in_sn}
C {devices/lab_pin.sym} -260 -150 0 0 {name=l25 sig_type=std_logic lab=in_rn}
T {PMOS gates at VDD in stress and sleep, low from park at 400 ns} -520 -100 0 0 0.3 0.3 {}
C {devices/vsource.sym} -480 -20 0 0 {name=Vpark value="PWL(0 \{vdd\} 400n \{vdd\} 400.3n 0)" savecurrent=false}
C {devices/lab_pin.sym} -480 -50 0 0 {name=l26 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} -480 10 0 0 {name=l27 sig_type=std_logic lab=in_rn}
C {devices/vsource.sym} -260 -20 0 0 {name=Vpu value="PWL(0 0 400n 0 400.3n \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -260 -50 0 0 {name=l28 sig_type=std_logic lab=pu_b}
C {devices/lab_pin.sym} -260 10 0 0 {name=l29 sig_type=std_logic lab=clk}
C {devices/vsource.sym} -160 -20 0 0 {name=Vclk_pu value="PULSE(0 \{vdd\} 100n 300p 300p 9.7n 20n 10)" savecurrent=false}
C {devices/lab_pin.sym} -160 -50 0 0 {name=l30 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -160 10 0 0 {name=l31 sig_type=std_logic lab=0}
T {modes: SENSE_B low 600 to 1570 ns, PRE_B low 1030 to 1080 ns} -520 60 0 0 0.3 0.3 {}
C {devices/vsource.sym} -380 140 0 0 {name=Vsense value="PWL(0 \{vdd\} 600n \{vdd\} 600.3n 0 1570n 0 1570.3n \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -380 110 0 0 {name=l32 sig_type=std_logic lab=sense_b}
C {devices/lab_pin.sym} -380 170 0 0 {name=l33 sig_type=std_logic lab=0}
C {devices/vsource.sym} -280 140 0 0 {name=Vpre value="PWL(0 \{vdd\} 1030n \{vdd\} 1030.3n 0 1080n 0 1080.3n \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -280 110 0 0 {name=l34 sig_type=std_logic lab=pre_b}
C {devices/lab_pin.sym} -280 170 0 0 {name=l35 sig_type=std_logic lab=0}
T {output load of the port table} 260 -220 0 0 0.3 0.3 {}
C {devices/capa.sym} 300 -140 0 0 {name=Cload_s value=100f m=1}
C {devices/lab_pin.sym} 300 -170 0 0 {name=l36 sig_type=std_logic lab=out_s}
C {devices/lab_pin.sym} 300 -110 0 0 {name=l37 sig_type=std_logic lab=0}
C {devices/isource.sym} 380 -140 0 0 {name=Ileak_s value=1n}
C {devices/lab_pin.sym} 380 -170 0 0 {name=l38 sig_type=std_logic lab=out_s}
C {devices/lab_pin.sym} 380 -110 0 0 {name=l39 sig_type=std_logic lab=0}
C {devices/capa.sym} 460 -140 0 0 {name=Cload_r value=100f m=1}
C {devices/lab_pin.sym} 460 -170 0 0 {name=l40 sig_type=std_logic lab=out_r}
C {devices/lab_pin.sym} 460 -110 0 0 {name=l41 sig_type=std_logic lab=0}
C {devices/isource.sym} 540 -140 0 0 {name=Ileak_r value=1n}
C {devices/lab_pin.sym} 540 -170 0 0 {name=l42 sig_type=std_logic lab=out_r}
C {devices/lab_pin.sym} 540 -110 0 0 {name=l43 sig_type=std_logic lab=0}
C {devices/code_shown.sym} 260 0 0 0 {name=supply only_toplevel=false value="
* Sleep is the operating point at time 0, the other modes are averages
* over the transient that starts from it. Read is averaged over the second
* half of the hold time, after V_TL has been tied back to VDD.
.option method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7

.control
set num_threads=1

* sleep
op
let sleep_a = -i(vdd)
echo sleep $&sleep_a > supply.txt

* stress, park, wake, measure and read; a print step of 1 ns stopped the
* step control at sf_cold on the attempt 8 table, with the step too small
tran 0.5n 2580n 0 200p
meas tran stress_a avg i(vdd) from=200n to=300n
meas tran park_a avg i(vdd) from=500n to=600n
meas tran wake_a avg i(vdd) from=600n to=1090n
meas tran measure_a avg i(vdd) from=1090n to=1570n
meas tran read_a avg i(vdd) from=2075n to=2575n
let stress_a = -stress_a
let park_a = -park_a
let wake_a = -wake_a
let measure_a = -measure_a
let read_a = -read_a
echo stress $&stress_a >> supply.txt
echo park $&park_a >> supply.txt
echo wake $&wake_a >> supply.txt
echo measure $&measure_a >> supply.txt
echo read $&read_a >> supply.txt
.endc
"}
