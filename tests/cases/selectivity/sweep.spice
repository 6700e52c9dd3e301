** cut-down sweep deck
xdut vdd 0 g_s hci_sensor
Vdd vdd 0 {vdd}
Vage drv_s g_s dc {dvth}
.param dvth=0 ic_s=0 ic_r={vdd}
.control
set num_threads=1
tran 1n 1990n 0 200p
meas tran out_s1 find v(out_s) at=985n
meas tran out_r1 find v(out_r) at=985n
echo 0 $&out_s1 $&out_r1 > sweep.txt
.endc
.subckt hci_sensor VDD VSS G_S
XMn0_s inv_s G_S VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 m=1
.ends
.end
