* ponder-wear gate edge: the 12th measured edge of the sweep's sequence, the rise of G_R against the fall of inv_r
* The stimulus is the model study's (model/steps.spice), with only the figures that name no device, so that it runs on extracted parts too.
xdut vdd 0 in_n in_p in_n in_p pu_b sense_b pre_b drv_s drv_r g_s drv_r out_s out_r hci_sensor
Vdd vdd 0 {vdd}
Vtest in_n 0 PULSE(0 {vdd} 500n 300p 300p 9.7n 20n 24)
Vpark in_p in_n PWL(0 {vdd} 5n {vdd} 5.3n 0)
Vpu pu_b 0 PWL(0 0 5n 0 5.3n {vdd})
Vsense sense_b 0 PWL(0 {vdd} 10n {vdd} 10.3n 0 980n 0 980.3n {vdd})
Vpre pre_b 0 PWL(0 {vdd} 440n {vdd} 440.3n 0 490n 0 490.3n {vdd})
Vage drv_s g_s dc 0
Cload_s out_s 0 100f
Ileak_s out_s 0 1n
Cload_r out_r 0 100f
Ileak_r out_r 0 1n
.ic v(out_s)=0 v(out_r)={vdd}
.option method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7

.control
set num_threads=1
tran 20p 740n 0 20p

* the 12th edge: inputs rise at 720 ns
let vhigh = v(vdd)[0]
meas tran vtl_at find v(xdut.vtl) at=719n
let vtl_v = vtl_at
echo vtl_v = $&vtl_v

* fall of inv_r, 90 to 10 % of VDD, and as a full-swing ramp
let upper = 0.9 * vhigh
let lower = 0.1 * vhigh
meas tran tr_hi when v(xdut.inv_r)=$&upper fall=12
meas tran tr_lo when v(xdut.inv_r)=$&lower fall=12
let tau_r_ps = 1e12 * (tr_lo - tr_hi) / 0.8
echo tau_r_ps = $&tau_r_ps

* rise of the reference gate, 10 to 90 % of V_TL, and its highest level in the pulse
let gate_lower = 0.1 * vtl_at
let gate_upper = 0.9 * vtl_at
meas tran gate_lo when v(drv_r)=$&gate_lower rise=12
meas tran gate_hi when v(drv_r)=$&gate_upper rise=12
let gate_rise_ps = 1e12 * (gate_hi - gate_lo)
echo gate_rise_ps = $&gate_rise_ps
meas tran gate_top max v(drv_r) from=720n to=730n
let gate_peak_v = gate_top
echo gate_peak_v = $&gate_peak_v

* mean VDD current over the first 12 pulses
meas tran iavg avg i(vdd) from=500n to=740n
let idd_ua = -1e6 * iavg
echo idd_ua = $&idd_ua
.endc
.end
