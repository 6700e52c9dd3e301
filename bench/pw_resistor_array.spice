* pw_resistor_array: resistance of both resistors and their match, 1 V across each
Vss vss 0 0
Va a1 0 1.0
Vb b1 0 1.0
Vra a2 0 0
Vrb b2 0 0
X1 a1 a2 b1 b2 vss pw_resistor_array

.control
op
let r_a_kohm = 1.0 / abs(i(Va)) / 1000
let r_b_kohm = 1.0 / abs(i(Vb)) / 1000
let r_mismatch_pct = 100 * abs(r_a_kohm - r_b_kohm) / (0.5 * (r_a_kohm + r_b_kohm))
echo "r_a_kohm = $&r_a_kohm"
echo "r_b_kohm = $&r_b_kohm"
echo "r_mismatch_pct = $&r_mismatch_pct"
.endc
.end
