* ponder-wear slew model: kit values of the HCI sensor's devices at one corner
* Mn0, drain at VDD
Vdn dn 0 {vdd}
Vgn gn 0 0
XMn0 dn gn 0 0 @Mn0_r@

* Mp1, drain at half supply
Vsp sp 0 {vdd}
Vgp gp 0 {vdd}
Vdp dp 0 {vdd / 2}
XMp1 dp gp sp sp @Mp1_r@

* Mp2, drain 0.9 V below its source
Vs2 s2 0 {vdd}
Vg2 g2 0 {vdd}
Vd2 d2 0 {vdd - 0.9}
XMp2 d2 g2 s2 s2 @Mp2_r@

* R1 with 1 V across
Vr1 r1 0 1
XR1 r1 0 0 @R1_r@

* inverter load: inv ramped from VDD to 0 with Cinv, the semi-inverter and
* the drains of the switched-off Mn0, Mp0 and Mpu on it
Vinv inv 0 PWL(0 {vdd} 1n {vdd} 1.5n 0)
Vvdds vdds 0 {vdd}
XCinv inv 0 @Cinv_r@
XMn1 sout inv 0 0 @Mn1_r@
XMp1l sout inv n1 n1 @Mp1_r@
XR1l vdds n1 0 @R1_r@
XCsemi sout 0 @Csemi_r@
XMn0l inv 0 0 0 @Mn0_r@
XMp0l inv vdds vdds vdds @Mp0_r@
XMpul inv vdds vdds vdds @Mpu_r@

* semi-inverter load: sout ramped from 0 to VDD with Mn1 and Mp1 off
Vsout so 0 PWL(0 0 1n 0 1.5n {vdd})
XCsemis so 0 @Csemi_r@
XMn1s so 0 0 0 @Mn1_r@
XMp1s so vdds vdds vdds @Mp1_r@

* coupling: n1 stepped down by 1 V onto Cc, Mp2's gate and Rb from a fixed bias
Vn1 n1c 0 PWL(0 {vdd} 1n {vdd} 1.5n {vdd - 1})
Vgr gr 0 {vdd - 0.5}
XCc g2c n1c @Cc_r@
XRb g2c gr 0 @Rb_r@
XMp2c d2c g2c vdds vdds @Mp2_r@
Vd2c d2c 0 {vdd - 0.9}

* n1 node: Mp1 off with source and well on n1, R1 from VDDS and Cc into g2c,
* n1 ramped by 1 V
Vn1n n1n 0 PWL(0 {vdd} 1n {vdd} 1.5n {vdd - 1})
XMp1n son vdds n1n n1n @Mp1_r@
Vson son 0 0
XCcn g2n n1n @Cc_r@
XRbn g2n gr 0 @Rb_r@
XMp2n d2c g2n vdds vdds @Mp2_r@

* Cl with the testbench's 100 fF, ramped by 1 V
Vcl cl 0 PWL(0 0 1n 0 1.5n 1)
XCl cl 0 @Cl_r@
Cload cl 0 100f

.control
set num_threads=1
op
let vhigh = v(sp)
set supply = "$&vhigh"
let r1_ohm = 1 / abs(i(vr1))
echo r1_ohm = $&r1_ohm

* drain currents at a gate drive of 0.3 to 1.8 V in 50 mV steps
dc vgn 0 1.8 0.01
let k = 0
while k <= 30
  let vg = 0.3 + 0.05 * k
  meas dc idn find i(vdn) at=$&vg
  let idn = abs(idn)
  echo nfet_id_$&k = $&idn
  let k = k + 1
end
dc vgp 1.8 0 -0.01
let k = 0
while k <= 30
  let vg = $supply - 0.3 - 0.05 * k
  meas dc idp find i(vdp) at=$&vg
  let idp = abs(idp)
  echo mp1_id_$&k = $&idp
  let k = k + 1
end
dc vg2 1.8 0 -0.01
let k = 0
while k <= 30
  let vg = $supply - 0.3 - 0.05 * k
  meas dc idp find i(vd2) at=$&vg
  let idp = abs(idp)
  echo mp2_id_$&k = $&idp
  let k = k + 1
end

* charges of the ramps
tran 5p 4n
meas tran q_inv integ i(vinv) from=0.5n to=4n
meas tran q_sout integ i(vsout) from=0.5n to=4n
meas tran q_n1 integ i(vn1n) from=0.5n to=4n
meas tran q_cl integ i(vcl) from=0.5n to=4n
meas tran g2_before find v(g2c) at=0.9n
meas tran g2_after find v(g2c) at=1.6n
let c_inv_ff = 1e15 * abs(q_inv) / $supply
let c_sout_ff = 1e15 * abs(q_sout) / $supply
let c_n1_ff = 1e15 * abs(q_n1)
let c_out_ff = 1e15 * abs(q_cl)
let coupling = g2_before - g2_after
echo c_inv_ff = $&c_inv_ff
echo c_sout_ff = $&c_sout_ff
echo c_n1_ff = $&c_n1_ff
echo c_out_ff = $&c_out_ff
echo coupling = $&coupling
.endc
.end
