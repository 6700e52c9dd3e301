* pw_current_mirror: 1:8 mirror ratio at 10 uA and PMOS pair current match
.param iref=10u pgate=0.6
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vdd nref 0
Iref nref iref {iref}
Vout iout 0 {vdd / 2}
Vpa pa 0 {vdd / 2}
Vpb pb 0 {vdd / 2}
Vpg pg 0 {pgate}
X1 iref iout pa pb pg vdd vss pw_current_mirror

.control
op
let iref_ua = 1e6 * i(vref)
let iout_ua = -1e6 * i(vout)
let viref = v(iref)
let ratio = iout_ua / iref_ua
let ratio_error_pct = 100 * (ratio / 8 - 1)
let ia = i(vpa)
let ib = i(vpb)
let ia_ua = 1e6 * ia
let pair_diff_pct = 100 * (ia - ib) / (0.5 * (ia + ib))
let pair_match_pct = abs(pair_diff_pct)
let pg_low = v(pg) - 0.01
set pair_sum = "$&ia + $&ib"
echo "iref_ua = $&iref_ua"
echo "iout_ua = $&iout_ua"
echo "viref = $&viref"
echo "ratio = $&ratio"
echo "ratio_error_pct = $&ratio_error_pct"
echo "ia_ua = $&ia_ua"
echo "pair_diff_pct = $&pair_diff_pct"
echo "pair_match_pct = $&pair_match_pct"

* IOUT at the voltage of IREF, so both drains sit alike, and the pair's
* gate 10 mV lower for its transconductance
alter vout dc = $&viref
alter vpg dc = $&pg_low
op
let ratio_same = -i(vout) / i(vref)
let pair_gm_id = (i(vpa) + i(vpb) - ($pair_sum)) / ($pair_sum) / 0.01
echo "ratio_same = $&ratio_same"
echo "pair_gm_id = $&pair_gm_id"
.endc
.end
