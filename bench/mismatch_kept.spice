* pw_inverter_pair supply current before and after alterparam and reset, one mismatch sample a run
.param step=0
Vdd vdd 0 {vdd}
Vss vss 0 0
Vin in 0 {0.75 + step * 0}
X1 in in in in outa outb vdd vss pw_inverter_pair
.control
op
let first = abs(i(Vdd))
set firstval = "$&first"
alterparam step=1
reset
op
let second = abs(i(Vdd))
let first = $firstval
let first_ua = first * 1e6
let second_ua = second * 1e6
let change_ppm = 1e6 * abs(second - first) / first
echo "first_ua = $&first_ua"
echo "second_ua = $&second_ua"
echo "change_ppm = $&change_ppm"
.endc
.end
