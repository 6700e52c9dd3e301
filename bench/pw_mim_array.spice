* pw_mim_array: capacitance of CA and CB from a small AC drive, and their match
Vss vss 0 0
Vca ca 0 dc {vdd/2} ac 1
Vcb cb 0 dc {vdd/2} ac 0
X1 ca cb vss pw_mim_array

.control
* each plate is driven in turn while the other is held at AC ground
ac lin 1 1meg 1meg
let c_a_pf = 1e12 * abs(imag(i(vca))) / (2 * pi * real(frequency))
echo "c_a_pf = $&c_a_pf"
alter @vca[acmag] = 0
alter @vcb[acmag] = 1
ac lin 1 1meg 1meg
let c_b_pf = 1e12 * abs(imag(i(vcb))) / (2 * pi * real(frequency))
echo "c_b_pf = $&c_b_pf"
let mismatch_pct = 100 * abs(ac1.c_a_pf - c_b_pf) / (0.5 * (ac1.c_a_pf + c_b_pf))
echo "mismatch_pct = $&mismatch_pct"
.endc
.end
