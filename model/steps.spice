* ponder-wear slew model: each step of the readout chain in the block, 50 mV on the stressed NMOS
xdut vdd 0 in_n in_p in_n in_p pu_b sense_b pre_b drv_s drv_r g_s drv_r out_s out_r hci_sensor
Vdd vdd 0 {vdd}
Vtest in_n 0 PULSE(0 {vdd} 500n 300p 300p 9.7n 20n 24)
Vpark in_p in_n PWL(0 {vdd} 5n {vdd} 5.3n 0)
Vpu pu_b 0 PWL(0 0 5n 0 5.3n {vdd})
Vsense sense_b 0 PWL(0 {vdd} 10n {vdd} 10.3n 0 980n 0 980.3n {vdd})
Vpre pre_b 0 PWL(0 {vdd} 440n {vdd} 440.3n 0 490n 0 490.3n {vdd})
Vage drv_s g_s dc 0.05
Cload_s out_s 0 100f
Ileak_s out_s 0 1n
Cload_r out_r 0 100f
Ileak_r out_r 0 1n
.ic v(out_s)=0 v(out_r)={vdd}
.option method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7
.save all @m.xdut.xmp2_s.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmp2_r.msky130_fd_pr__pfet_01v8[id]

.control
set num_threads=1
tran 20p 985n 0 20p

* the 12th edge: inputs rise at 720 ns, the dip is over well before 730 ns
let vhigh = v(vdd)[0]
meas tran vtl_at find v(xdut.vtl) at=719n
meas tran vdds_rest find v(xdut.vdds) at=719n
meas tran g2r_rest find v(xdut.g2_r) at=719n
meas tran g2s_rest find v(xdut.g2_s) at=719n
let rest_v = vdds_rest - (g2r_rest + g2s_rest) / 2
let vtl_v = vtl_at
echo vtl_v = $&vtl_v
echo rest_v = $&rest_v

* fall time of inv, 90 to 10 %, as a full-swing ramp
let upper = 0.9 * vhigh
let lower = 0.1 * vhigh
meas tran tr_hi when v(xdut.inv_r)=$&upper fall=12
meas tran tr_lo when v(xdut.inv_r)=$&lower fall=12
meas tran ts_hi when v(xdut.inv_s)=$&upper fall=12
meas tran ts_lo when v(xdut.inv_s)=$&lower fall=12
let tau_r_ps = 1e12 * (tr_lo - tr_hi) / 0.8
let tau_s_ps = 1e12 * (ts_lo - ts_hi) / 0.8
echo tau_r_ps = $&tau_r_ps
echo tau_s_ps = $&tau_s_ps

* rise of the reference gate, 10 to 90 % of V_TL
let gate_lower = 0.1 * vtl_at
let gate_upper = 0.9 * vtl_at
meas tran gate_lo when v(drv_r)=$&gate_lower rise=12
meas tran gate_hi when v(drv_r)=$&gate_upper rise=12
let gate_rise_ps = 1e12 * (gate_hi - gate_lo)
echo gate_rise_ps = $&gate_rise_ps

* dips below VDDS at n1 and at Mp2's gate
let dip_n1_r = v(xdut.vdds) - v(xdut.n1_r)
let dip_n1_s = v(xdut.vdds) - v(xdut.n1_s)
let dip_g2_r = g2r_rest - v(xdut.g2_r)
let dip_g2_s = g2s_rest - v(xdut.g2_s)
meas tran n1_r_peak max dip_n1_r from=719n to=730n
meas tran n1_s_peak max dip_n1_s from=719n to=730n
meas tran g2_r_peak max dip_g2_r from=719n to=730n
meas tran g2_s_peak max dip_g2_s from=719n to=730n
meas tran n1_r_area integ dip_n1_r from=719n to=730n
meas tran n1_s_area integ dip_n1_s from=719n to=730n
let n1_r_v = n1_r_peak
echo n1_r_v = $&n1_r_v
let n1_s_v = n1_s_peak
echo n1_s_v = $&n1_s_v
let g2_r_v = g2_r_peak
echo g2_r_v = $&g2_r_v
let g2_s_v = g2_s_peak
echo g2_s_v = $&g2_s_v
let n1_r_width_ps = 2e12 * n1_r_area / n1_r_peak
let n1_s_width_ps = 2e12 * n1_s_area / n1_s_peak
echo n1_r_width_ps = $&n1_r_width_ps
echo n1_s_width_ps = $&n1_s_width_ps

* Mp2's charge on the falling edge and over the whole period
let id2_r = abs(@m.xdut.xmp2_r.msky130_fd_pr__pfet_01v8[id])
let id2_s = abs(@m.xdut.xmp2_s.msky130_fd_pr__pfet_01v8[id])
meas tran q_r_fall integ id2_r from=719n to=730n
meas tran q_s_fall integ id2_s from=719n to=730n
meas tran q_r_period integ id2_r from=719n to=739n
meas tran q_s_period integ id2_s from=719n to=739n
let q_r_fc = 1e15 * q_r_fall
let q_s_fc = 1e15 * q_s_fall
let q_r_period_fc = 1e15 * q_r_period
let q_s_period_fc = 1e15 * q_s_period
echo q_r_fc = $&q_r_fc
echo q_s_fc = $&q_s_fc
echo q_r_period_fc = $&q_r_period_fc
echo q_s_period_fc = $&q_s_period_fc

* the reading after 24 pulses
meas tran out_s find v(out_s) at=985n
meas tran out_r find v(out_r) at=985n
let discharge_v = vhigh - out_r
let gain_mv_per_mv = (out_s - out_r) / 0.05
echo discharge_v = $&discharge_v
echo gain_mv_per_mv = $&gain_mv_per_mv
.endc
.end
