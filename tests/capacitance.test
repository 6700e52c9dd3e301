# Tests of bench/study/capacitance.tcl. The study table and the cut-down
# netlist are in tests/cases/capacitance/, the table with its figures worked
# by hand in its header comment.

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases capacitance]
source [file join [file dirname $here] bench study capacitance.tcl]

proc read_case {name} {
    global cases
    return [variant::read_text [file join $cases $name]]
}

# the case table with some text replaced, as a file of its own
proc changed_table {name from to} {
    set text [read_case runs.txt]
    if {[string first $from $text] < 0} {
        error "'$from' is not in runs.txt"
    }
    return [makeFile [string map [list $from $to] $text] $name]
}

proc rounded {value {digits 5}} {
    return [format %.${digits}g $value]
}

proc rounded_dict {values {digits 5}} {
    set result {}
    dict for {key value} $values {
        dict set result $key [rounded $value $digits]
    }
    return $result
}

set corners {tt sf_cold ff_hot}

# --- worst, least and steepest picks ------------------------------------------

test worst-gain-orders {the most negative gain change, whatever the corner order} -body {
    set figures {tt {gain -0.01} sf_cold {gain -0.03} ff_hot {gain -0.02}}
    list [capacitance::worst_gain $figures {tt sf_cold ff_hot}] \
        [capacitance::worst_gain $figures {ff_hot sf_cold tt}] \
        [capacitance::worst_gain $figures {sf_cold tt ff_hot}]
} -result {-0.03 -0.03 -0.03}

test worst-zero-orders {the largest zero-stress magnitude, a negative one included, in both orders} -body {
    set figures {tt {zero 2.0} sf_cold {zero -5.0} ff_hot {zero 3.0}}
    list [capacitance::worst_zero $figures {tt sf_cold ff_hot}] \
        [capacitance::worst_zero $figures {ff_hot sf_cold tt}]
} -result {5.0 5.0}

test secant-orders {the steeper of two secants, given in both orders} -body {
    list [capacitance::least -0.1 -0.11] [capacitance::least -0.11 -0.1] \
        [capacitance::steepest 30.0 -32.0] [capacitance::steepest -32.0 30.0]
} -result {-0.11 -0.11 -32.0 -32.0}

test signoff-gain-orders {the least sign-off gain, with the corners in either order} -body {
    set header "row,where,value,unit,netlist\n"
    set first [makeFile "${header}gain,tt,1.0734,mV/mV,schematic
gain,ss_cold,1.2392,mV/mV,schematic
gain,ff_hot,0.8532,mV/mV,schematic
gain,sf_cold,0.818,mV/mV,schematic
gain,fs_hot,0.994,mV/mV,schematic
range,tt,100,mV,schematic" first.csv]
    set second [makeFile "${header}gain,fs_hot,0.994,mV/mV,schematic
gain,sf_cold,0.818,mV/mV,schematic
gain,ff_hot,0.8532,mV/mV,schematic
gain,ss_cold,1.2392,mV/mV,schematic
gain,tt,1.0734,mV/mV,schematic" second.csv]
    list [capacitance::least_signoff_gain $first] [capacitance::least_signoff_gain $second]
} -result {{0.818 sf_cold} {0.818 sf_cold}}

test signoff-gain-missing-corner {a sign-off table without fs_hot fails} -body {
    set path [makeFile "row,where,value,unit,netlist
gain,tt,1.0734,mV/mV,schematic
gain,ss_cold,1.2392,mV/mV,schematic
gain,ff_hot,0.8532,mV/mV,schematic
gain,sf_cold,0.818,mV/mV,schematic" short.csv]
    capacitance::least_signoff_gain $path
} -returnCodes error -match glob -result {*: no gain at fs_hot}

test signoff-gain-stale {a sign-off table older than the netlist fails} -body {
    set table [makeFile "row,where,value,unit,netlist
gain,tt,1.0734,mV/mV,schematic" stale.csv]
    set netlist [makeFile "* netlist" stale.spice]
    file mtime $table [expr {[file mtime $netlist] - 10}]
    capacitance::least_signoff_gain $table $netlist
} -returnCodes error -match glob -result {*stale.csv is older than *stale.spice; run signoff run signoff/hci_sensor.toml again or give --least-gain}

test signoff-gain-missing-file {no sign-off table fails} -body {
    capacitance::least_signoff_gain [file join [temporaryDirectory] none.csv]
} -returnCodes error -match glob -result {no *none.csv; run signoff run signoff/hci_sensor.toml or give --least-gain}

# --- sensitivities from the case table ---------------------------------------------

test sensitivities-case {the figures worked by hand in the case table} -body {
    set figures [capacitance::sensitivities \
        [capacitance::read_table [file join $cases runs.txt]] {g2 vtl} {g2} $corners]
    list [lmap corner $corners {rounded [dict get $figures g2 $corner gain]}] \
        [lmap corner $corners {rounded [dict get $figures g2 $corner zero]}] \
        [rounded [dict get $figures g2 tt gain_ratio] 3] \
        [rounded [dict get $figures g2 tt zero_ratio] 4] \
        [lmap corner $corners {rounded [dict get $figures vtl $corner gain]}] \
        [dict get $figures vtl tt zero] [dict get $figures g2 tt largest]
} -result {{-0.11 -0.05 -0.1} {32 -20 40} 0.909 0.9375 {-1e-05 2e-06 0} {} 0.4}

test budget-case {the budget and the matching limit of the case table} -body {
    set result [capacitance::budget [capacitance::read_table [file join $cases runs.txt]] \
        0.6 {g2 vtl} {g2} $corners]
    list [rounded_dict [dict get $result budget]] [rounded_dict [dict get $result limits]] \
        [rounded_dict [dict get $result worst]] [rounded_dict [dict get $result z]]
} -result {{g2 0.22727 vtl 500} {g2 0.025} {g2 -0.11 vtl -1e-05} {g2 40}}

test budget-file {the budget file parses: generated line, heading, one line per net} -body {
    set result [capacitance::budget [capacitance::read_table [file join $cases runs.txt]] \
        0.6 {g2 vtl} {g2} $corners]
    set text [capacitance::budget_text $result {g2 vtl} $corners 0.6 given \
        "tclsh bench/study/capacitance.tcl budget --least-gain 0.6"]
    set lines [split [string trimright $text \n] \n]
    set data [lsearch -all -inline -not -glob $lines #*]
    list [lindex $lines 0] [lindex $lines 3] {*}$data
} -result {{# generated by tclsh bench/study/capacitance.tcl budget --least-gain 0.6} {# net gain_tt gain_sf_cold gain_ff_hot zero_tt zero_sf_cold zero_ff_hot budget_ff match_ff} {g2 -0.11 -0.05 -0.1 32 -20 40 0.227 0.025} {vtl -1e-05 2e-06 0 - - - 500 -}}

test report-floor {the report gives the linearity, the symmetry and the floor runs} -body {
    set rows [capacitance::read_table [file join $cases runs.txt]]
    set result [capacitance::budget $rows 0.6 {g2 vtl} {g2} $corners]
    set lines [split [capacitance::report $rows $result {g2 vtl} $corners] \n]
    list [lindex $lines 2] [lindex $lines 6] {*}[lrange $lines end-3 end]
} -result {{| g2 | tt | -0.11 | 0.909 | 32 | 0.938 |} {| vtl | sf_cold | 2e-06 | 1 | - | - |} {largest change of the zero-stress reading with both branches loaded alike: 0.0000 mV} {floor at tt, 0.001 fF on OUT: gain +0.0012 mV/mV, zero stress +0.0000 mV} {floor at sf_cold, 0.001 fF on OUT: gain -0.0014 mV/mV, zero stress +0.0000 mV} {floor at ff_hot, 0.001 fF on OUT: gain +0.0000 mV/mV, zero stress +0.0100 mV}}

# --- gain budget -----------------------------------------------------------------

# least gain 0.6: half the margin is 0.05, a share 0.025, so a at -0.1 per fF
# gets 0.25 fF and b at -0.05 per fF 0.5 fF
set worst {a -0.1 b -0.05}
set largest {a 1 b 1}

test gain-budget-shares {equal shares over the worst gain change} -body {
    rounded_dict [capacitance::gain_budget $worst $largest 0.6]
} -result {a 0.25 b 0.5}

test gain-cost-inside {a just inside its budget, the cost just under half the margin} -body {
    set budget [capacitance::gain_budget $worst $largest 0.6]
    lassign [capacitance::gain_cost $worst $budget 0.6 {a 0.2499 b 0.5}] cost half over ok
    list [rounded $cost] [rounded $half] $over $ok
} -result {0.04999 0.05 {} 1}

test gain-cost-past {a just past its budget, the cost just over half the margin} -body {
    set budget [capacitance::gain_budget $worst $largest 0.6]
    lassign [capacitance::gain_cost $worst $budget 0.6 {a 0.2501 b 0.5}] cost half over ok
    list [rounded $cost] [rounded $half] $over $ok
} -result {0.05001 0.05 a 0}

test gain-cost-at-budget {every net at its budget takes exactly half the margin} -body {
    set budget [capacitance::gain_budget $worst $largest 0.6]
    lassign [capacitance::gain_cost $worst $budget 0.6 $budget] cost half over ok
    list [rounded $cost] $over $ok
} -result {0.05 {} 1}

test gain-budget-capped {a budget never passes the largest value simulated} -body {
    rounded_dict [capacitance::gain_budget $worst {a 0.2 b 1} 0.6]
} -result {a 0.2 b 0.5}

test gain-budget-rising {a net whose gain rises with capacitance gets its largest value} -body {
    rounded_dict [capacitance::gain_budget {a 0.002 b -0.05} {a 2 b 1} 0.6]
} -result {a 2 b 0.5}

test gain-budget-no-margin {a least gain at the floor leaves no budget} -body {
    capacitance::gain_budget $worst $largest 0.5
} -returnCodes error -result {least gain 0.5 mV/mV leaves no margin above 0.5 mV/mV}

# --- matching limits -----------------------------------------------------------------

test matching-all-ceiling {every pair at 0.1 fF when that costs at most 1 mV} -body {
    lassign [capacitance::matching_limits {a 2 b 3 c 5}] limits level
    list [rounded_dict $limits] $level
} -result {{a 0.1 b 0.1 c 0.1} {}}

test matching-one-cut {one pair cut to what the others leave} -body {
    lassign [capacitance::matching_limits {a 1 b 2 c 30}] limits level
    set sum 0.0
    dict for {pair value} {a 1 b 2 c 30} {
        set sum [expr {$sum + $value * [dict get $limits $pair]}]
    }
    list [rounded_dict $limits] [rounded $level] [rounded $sum]
} -result {{a 0.1 b 0.1 c 0.023333} 0.7 1}

test matching-two-cut-orders {two pairs cut alike, the pairs given in either order} -body {
    lassign [capacitance::matching_limits {a 1 b 20 c 30}] first
    lassign [capacitance::matching_limits {c 30 b 20 a 1}] second
    list [rounded_dict $first] [rounded_dict [dict create a [dict get $second a] \
        b [dict get $second b] c [dict get $second c]]]
} -result {{a 0.1 b 0.0225 c 0.015} {a 0.1 b 0.0225 c 0.015}}

test matching-edge {exactly 1 mV at the ceiling stays; just past it cuts the larger pair} -body {
    lassign [capacitance::matching_limits {a 5 b 5}] at
    lassign [capacitance::matching_limits {a 5 b 5.01}] past
    list [rounded_dict $at] [rounded_dict $past]
} -result {{a 0.1 b 0.1} {a 0.1 b 0.0998}}

test matching-negative {a negative zero-stress magnitude fails} -body {
    capacitance::matching_limits {a -1 b 2}
} -returnCodes error -result {pair a: a zero-stress figure is a magnitude, not -1}

# --- hand estimate of g2 ----------------------------------------------------------------

# tt: kappa 0.83722 and Cc 2 * 5.15^2 = 53.045 fF put 63.36 fF on g2, so
# 0.1 fF more lowers the dip by 0.158%. Mp2 conducts 0.2419 V below its
# rest level, and the charge goes as (H - V_off)^3 / H, down by 0.703% from
# 8.755 fC. 24 edges through the 1:2 mirror into 1.09994 pF give 26.86 mV/fF.
set g2_tt {kappa 0.83722 cc_ff 53.045 added_ff 0.1 beta 0.000711162 height 0.535768
    width 1.55984e-9 offset 0.241925 edges 24 mirror 2 cout_ff 1099.94}

test g2-hand-tt {the hand figure of g2_s at tt} -body {
    rounded [capacitance::g2_hand $g2_tt] 4
} -result 26.86

test g2-hand-shallow {a dip that never reaches Mp2's turn-on gives no reading} -body {
    capacitance::g2_hand [dict replace $g2_tt height 0.2]
} -result 0.0

test g2-hand-missing {a missing value fails} -body {
    capacitance::g2_hand [dict remove $g2_tt kappa]
} -returnCodes error -result {missing value 'kappa'}

test g2-hand-garbled {a garbled value fails} -body {
    capacitance::g2_hand [dict replace $g2_tt cc_ff 53fF]
} -returnCodes error -result {value 'cc_ff' is not a number: '53fF'}

test g2-hand-zero {no added capacitance fails} -body {
    capacitance::g2_hand [dict replace $g2_tt added_ff 0]
} -returnCodes error -result {value 'added_ff' must be above 0, not 0.0}

test agrees-orders {within a factor of 2 either way, hand above or below} -body {
    list [capacitance::agrees 26.9 31.1] [capacitance::agrees 31.1 26.9] \
        [capacitance::agrees 15.6 31.0] [capacitance::agrees 15.4 31.0] \
        [capacitance::agrees 61.9 31.0] [capacitance::agrees 62.1 31.0]
} -result {1 1 1 0 1 0}

test agrees-sign {a figure of the other sign, or zero, never agrees} -body {
    list [capacitance::agrees -26.9 31.1] [capacitance::agrees 26.9 -31.1] \
        [capacitance::agrees 0 31.1]
} -result {0 0 0}

# --- bad tables -----------------------------------------------------------------------

test table-missing {a missing table fails} -body {
    capacitance::read_table [file join [temporaryDirectory] none.txt]
} -returnCodes error -match glob -result {no table *none.txt; run tclsh bench/study/capacitance.tcl run first}

test table-columns {a line with a column missing fails} -body {
    capacitance::read_table [changed_table columns.txt "0.7800 0.0000 17.0" "0.7800 17.0"]
} -returnCodes error -result {columns.txt:24: 7 columns, 8 wanted: both_g2_0.4 sf_cold g2 both 0.4 0.7800 17.0}

test table-garbled-number {a figure that is not a number fails} -body {
    capacitance::read_table [changed_table garbled.txt "0.7800 0.0000" "0.78x0 0.0000"]
} -returnCodes error -result {garbled.txt:24 gain_mv_per_mv: not a number: '0.78x0'}

test table-failed-run {a failed run fails the table, never a zero} -body {
    capacitance::read_table [changed_table failed.txt "0.7800 0.0000" "failed failed"]
} -returnCodes error -result {failed.txt:24: run both_g2_0.4 at sf_cold failed}

test table-empty {a table of comments only fails} -body {
    capacitance::read_table [makeFile "# run corner net where value_ff gain_mv_per_mv zero_offset_mv seconds" empty.txt]
} -returnCodes error -match glob -result {table *empty.txt has no runs}

test table-short {a net without its second run at a corner fails} -body {
    set path [changed_table short.txt "both_g2_0.4 ff_hot g2 both 0.4 0.8600 0.5000 17.0\n" ""]
    capacitance::sensitivities [capacitance::read_table $path] {g2 vtl} {g2} $corners
} -returnCodes error -result {g2: wanted two runs with both branches at ff_hot}

test table-no-baseline {a corner without its baseline fails} -body {
    set path [changed_table base.txt "base sf_cold - none 0 0.8000 0.0000 17.0\n" ""]
    capacitance::sensitivities [capacitance::read_table $path] {g2 vtl} {g2} $corners
} -returnCodes error -result {no baseline run at sf_cold}

test table-zero-value {a run that adds 0 fF fails} -body {
    capacitance::read_table [changed_table zero.txt "g2 both 0.2 0.9800" "g2 both 0 0.9800"]
} -returnCodes error -result {zero.txt:20: a capacitance must be above 0 fF, not 0}

test table-negative-value {a run that adds a negative capacitance fails} -body {
    capacitance::read_table [changed_table negative.txt "g2 stressed 0.05 1.0000" "g2 stressed -0.05 1.0000"]
} -returnCodes error -result {negative.txt:26: a capacitance must be above 0 fF, not -0.05}

test main-missing-table {the budget command fails with status 2 on a missing table} -setup {
    set saved [list $capacitance::table $capacitance::budget_file]
    set capacitance::table [file join [temporaryDirectory] none.txt]
    set capacitance::budget_file [file join [temporaryDirectory] budget.txt]
} -body {
    list [capacitance::main {budget --least-gain 0.818}] \
        [file exists $capacitance::budget_file]
} -cleanup {
    lassign $saved capacitance::table capacitance::budget_file
} -match glob -output {} -errorOutput {capacitance: error: no table *} -result {2 0}

test main-garbled-table {the budget command fails with status 2 on a garbled table} -setup {
    set saved [list $capacitance::table $capacitance::budget_file]
    set capacitance::table [changed_table main.txt "0.7800 0.0000" "0.78x0 0.0000"]
    set capacitance::budget_file [file join [temporaryDirectory] budget.txt]
} -body {
    list [capacitance::main {budget --least-gain 0.818}] \
        [file exists $capacitance::budget_file]
} -cleanup {
    lassign $saved capacitance::table capacitance::budget_file
} -match glob -errorOutput {capacitance: error: main.txt:24 *} -result {2 0}

test main-garbled-gain {a least gain that is not a number fails} -body {
    capacitance::main {budget --least-gain 0.8l8}
} -errorOutput "capacitance: error: --least-gain: not a number: '0.8l8'\n" -result 2

# --- study netlists ------------------------------------------------------------------------

test insert-inside {the capacitors go inside hci_sensor, before its .ends} -body {
    set lines [split [capacitance::insert [read_case sensor.spice] {{g2_s 0.05} {g2_r 0.05}}] \n]
    set first [lsearch -glob $lines Cstudy_*]
    list [lsearch -all -inline -glob $lines Cstudy_*] \
        [expr {$first > [lsearch -glob $lines {.subckt hci_sensor*}]}] \
        [lindex $lines $first+2]
} -result {{{Cstudy_g2_s g2_s VSS 0.05f} {Cstudy_g2_r g2_r VSS 0.05f}} 1 .ends}

test insert-port-net {a port net such as OUT_S takes a capacitor too} -body {
    lsearch -inline -glob [split [capacitance::insert [read_case sensor.spice] {{OUT_S 10}}] \n] Cstudy_*
} -result {Cstudy_OUT_S OUT_S VSS 10f}

test insert-unknown-net {a net that is not in the subcircuit fails} -body {
    capacitance::insert [read_case sensor.spice] {{g3_s 0.1}}
} -returnCodes error -result {no net g3_s in the hci_sensor subcircuit}

test insert-other-subcircuit {a net of another subcircuit is not taken for one of hci_sensor} -body {
    capacitance::insert [read_case sensor.spice] {{a 0.1}}
} -returnCodes error -result {no net a in the hci_sensor subcircuit}

test insert-zero {a capacitance of zero fails} -body {
    capacitance::insert [read_case sensor.spice] {{g2_s 0}}
} -returnCodes error -result {capacitance on g2_s: a capacitance must be above 0 fF, not 0}

test insert-negative {a negative capacitance fails} -body {
    capacitance::insert [read_case sensor.spice] {{vtl -5}}
} -returnCodes error -result {capacitance on vtl: a capacitance must be above 0 fF, not -5}

test insert-garbled {a capacitance that is not a number fails} -body {
    capacitance::insert [read_case sensor.spice] {{vtl 5fF}}
} -returnCodes error -result {capacitance on vtl: not a number: '5fF'}

test twins {flat names of both branches} -body {
    lmap net {g2 OUT DRV pg} {capacitance::twins $net}
} -result {{g2_s g2_r} {OUT_S OUT_R} {DRV_S DRV_R} {pg_s pg_r}}

test cases-count {a baseline, four runs a pair, two a shared net and the floor runs} -body {
    set cases [capacitance::cases]
    list [llength $cases] [lindex $cases 0] \
        [lsearch -inline -index 0 $cases stressed_g2_0.1] \
        [lsearch -inline -index 0 $cases both_vref_200] [lindex $cases end]
} -result {53 {base none - 0 {}} {stressed_g2_0.1 stressed g2 0.1 g2_s} {both_vref_200 both vref 200 vref} {floor_xa_0.001 floor xa 0.001 xa_s}}

test figures-nominal {a run whose deck keeps mismatch on fails} -setup {
    set saved $capacitance::folder
    set capacitance::folder [temporaryDirectory]
    set here [file join [temporaryDirectory] case tt spec mismatch tt]
    file mkdir $here
    variant::write_text [file join $here run.sp] ".param MC_MM_SWITCH=1\n"
    variant::write_text [file join $here post.log] "gain_mv_per_mv = 1.0734\nzero_offset_mv = 0.0000\n"
} -body {
    capacitance::run_figures case tt
} -cleanup {
    set capacitance::folder $saved
    file delete -force [file join [temporaryDirectory] case]
} -returnCodes error -result {case at tt: the deck does not switch mismatch off}

test figures-missing {a run whose post.log lacks a figure fails} -setup {
    set saved $capacitance::folder
    set capacitance::folder [temporaryDirectory]
    set here [file join [temporaryDirectory] case tt spec mismatch tt]
    file mkdir $here
    variant::write_text [file join $here run.sp] ".param MC_MM_SWITCH=0\n"
    variant::write_text [file join $here post.log] "gain_mv_per_mv = 1.0734\n"
} -body {
    capacitance::run_figures case tt
} -cleanup {
    set capacitance::folder $saved
    file delete -force [file join [temporaryDirectory] case]
} -returnCodes error -result {case at tt: no zero_offset_mv in post.log}

test figures-read {the figures of a nominal run} -setup {
    set saved $capacitance::folder
    set capacitance::folder [temporaryDirectory]
    set here [file join [temporaryDirectory] case tt spec mismatch tt]
    file mkdir $here
    variant::write_text [file join $here run.sp] "* run\n.param MC_MM_SWITCH=0\n"
    variant::write_text [file join $here post.log] "gain_mv_per_mv = 1.0734\nzero_offset_mv = -14.3500\n"
} -body {
    capacitance::run_figures case tt
} -cleanup {
    set capacitance::folder $saved
    file delete -force [file join [temporaryDirectory] case]
} -result {1.0734 -14.35}

cleanupTests
