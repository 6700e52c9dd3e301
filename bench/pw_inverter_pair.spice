* pw_inverter_pair: edge times of both inverters and their match, 60 fF loads
.param tedge=300p
Vdd vdd 0 {vdd}
Vss vss 0 0
Vin in 0 pulse(0 {vdd} 2n {tedge} {tedge} 9.7n 20n)
X1 in in in in outa outb vdd vss pw_inverter_pair
Cla outa 0 60f
Clb outb 0 60f

.control
tran 2p 44n
let vhigh = 0.9 * vecmax(v(vdd))
let vlow = 0.1 * vecmax(v(vdd))
meas tran fall_a trig v(outa) val=$&vhigh fall=2 targ v(outa) val=$&vlow fall=2
meas tran fall_b trig v(outb) val=$&vhigh fall=2 targ v(outb) val=$&vlow fall=2
meas tran rise_a trig v(outa) val=$&vlow rise=2 targ v(outa) val=$&vhigh rise=2
meas tran rise_b trig v(outb) val=$&vlow rise=2 targ v(outb) val=$&vhigh rise=2
let fall_a_ps = fall_a * 1e12
let fall_b_ps = fall_b * 1e12
let rise_a_ps = rise_a * 1e12
let rise_b_ps = rise_b * 1e12
let fall_mismatch_pct = 100 * abs(fall_a - fall_b) / (0.5 * (fall_a + fall_b))
let rise_mismatch_pct = 100 * abs(rise_a - rise_b) / (0.5 * (rise_a + rise_b))
echo "fall_a_ps = $&fall_a_ps"
echo "fall_b_ps = $&fall_b_ps"
echo "rise_a_ps = $&rise_a_ps"
echo "rise_b_ps = $&rise_b_ps"
echo "fall_mismatch_pct = $&fall_mismatch_pct"
echo "rise_mismatch_pct = $&rise_mismatch_pct"
.endc
.end
