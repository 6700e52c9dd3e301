# Kit values of the slew model and the equation study: fits, netlist and log reading, tables
package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [info script]] helpers.tcl]
source [file join $root model study.tcl]

proc rounded {value {digits 4}} {
    return [format %.${digits}g $value]
}

proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

# the deck's gate drives, 0.3 to 1.8 V
set drives {}
for {set index 0} {$index <= 30} {incr index} {
    lappend drives [expr {0.3 + 0.05 * $index}]
}

# currents of a law, with a small floor below its threshold
proc law {drives script} {
    lmap drive $drives {
        set value [apply [list {v} $script] $drive]
        expr {max($value, 1e-12)}
    }
}

set alpha_currents [law $drives {expr {$v > 0.6 ? 1e-3 * pow($v - 0.6, 1.3) : 0}}]
set square_currents [law $drives {expr {$v > 0.75 ? 400e-6 * pow($v - 0.75, 2) : 0}}]
set line_currents [law $drives {expr {$v > 0.5 ? 0.9e-3 * ($v - 0.5) : 0}}]

# a deck log with these currents, as "name = value" lines
proc deck_log {extra} {
    global alpha_currents square_currents line_currents
    set lines {}
    foreach prefix {nfet_id mp1_id mp2_id} currents [list $alpha_currents $line_currents $square_currents] {
        set index 0
        foreach current $currents {
            lappend lines "${prefix}_$index = $current"
            incr index
        }
    }
    foreach {key value} $extra {
        lappend lines "$key = $value"
    }
    return [join $lines \n]
}

set netlist_text {* cells
.subckt hci_sensor VDD VSS
XMn0_r inv_r G_R VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2
XMp1_r sout_r inv_r n1_r n1_r sky130_fd_pr__pfet_01v8 l=0.15 w=8
+ nf=2
XMn2_r d2_r d2_r VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
XMn3_r OUT_R d2_r VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2
XR1_r n1_r vdds VSS sky130_fd_pr__res_high_po_0p35 L=8.32 mult=1 m=1
.ends
}

set cards [kit::device_cards $netlist_text {Mn0_r Mp1_r Mn2_r Mn3_r}]
set good_extra {r1_ohm 9000 c_inv_ff 250 c_sout_ff 25 c_n1_ff 24 c_out_ff 1100 coupling 0.84}

# --- fits --------------------------------------------------------------------

test kit-1.1 {a line through exact points} -body {
    lmap value [kit::fit_line {1 2 3} {5 7 9}] {rounded $value}
} -result {2 3}

test kit-1.2 {a line needs two points with different x} -body {
    list [failure {kit::fit_line {1} {2}}] [failure {kit::fit_line {1 1} {2 3}}]
} -result {{a line needs two or more points, got 1 and 1} {the points of a line fit all have the same x}}

test kit-1.3 {the alpha-power fit finds the law that made the currents} -body {
    lassign [kit::fit_alpha $drives $alpha_currents 0.8 1.5] vth alpha kw worst
    list [rounded $vth 3] [rounded $alpha 3] [rounded $kw 3] [expr {$worst < 1e-6}]
} -result {0.6 1.3 0.001 1}

test kit-1.4 {the square-law fit finds beta and the threshold} -body {
    lmap value [kit::fit_square $drives $square_currents 0.9 1.4] {rounded $value 3}
} -result {0.0008 0.75}

test kit-1.5 {the current window of the square-law fit} -body {
    lmap value [kit::current_span $drives $square_currents 2e-6 60e-6] {rounded $value}
} -result {0.85 1.1}

test kit-1.6 {too few points, or a current at or below 0, fail} -body {
    list [failure {kit::fit_alpha $drives $alpha_currents 0.8 0.85}] \
        [failure {kit::fit_square $drives [lreplace $square_currents 14 14 0] 0.9 1.4}] \
        [failure {kit::current_span $drives $square_currents 1 2}]
} -result {{fewer than three points between 0.8 and 0.85 V} {current 0 at 1.0 V is not above 0} {fewer than three points between 1 and 2 A}}

# --- netlist and log ---------------------------------------------------------

test kit-2.1 {device cards from a netlist, continuation lines and lower-case keys} -body {
    list [dict get $cards Mp1_r] [kit::parameter [dict get $cards Mp1_r] W] \
        [kit::parameter [dict get $cards Mn0_r] l]
} -result {{sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2} 8.0 0.15}

test kit-2.2 {a missing device, a device with no kit model and a missing parameter fail} -body {
    list [failure {kit::device_cards $netlist_text {Mn0_r Mp2_r}}] \
        [failure {kit::device_cards "XMn0_r a b c d nfet W=1" Mn0_r}] \
        [failure {kit::parameter [dict get $cards Mn0_r] ad}]
} -result {{no device Mp2_r in the netlist} {Mn0_r has no kit model} {sky130_fd_pr__nfet_01v8: no parameter ad}}

test kit-2.3 {a garbled parameter fails} -body {
    kit::parameter {sky130_fd_pr__nfet_01v8 W=4u} W
} -returnCodes error -result {sky130_fd_pr__nfet_01v8 W: not a number: '4u'}

test kit-2.4 {log lines: only single-spaced "name = value" lines count} -body {
    kit::log_values "r1_ohm = 9241.2\nq_inv               =  5.0e-13 from=  5.0e-10\nbad line"
} -result {r1_ohm 9241.2}

test kit-2.5 {a series with a missing or garbled point fails} -body {
    list [failure {kit::series {a_0 1 a_2 3} a 3}] [failure {kit::series {a_0 1 a_1 x} a 2}]
} -result {{missing a_1} {a_1: not a number: 'x'}}

# --- kit figures -------------------------------------------------------------

test kit-3.1 {kit figures from a deck log, per um of the block's widths} -body {
    set figures [kit::figures_of [kit::log_values [deck_log $good_extra]] $cards]
    lmap key {vth_v alpha k_ua_per_um kp_ua_per_v_um beta_ua_per_v2 vt2_v mirror r1_ohm} {
        rounded [dict get $figures $key]
    }
} -result {0.6 1.3 250 112.5 800 0.75 2 9000}

test kit-3.2 {a missing, garbled or zero figure of the deck fails} -body {
    list [failure {kit::figures_of [kit::log_values [deck_log [lrange $good_extra 2 end]]] $cards}] \
        [failure {kit::figures_of [kit::log_values [deck_log [dict replace $good_extra c_inv_ff nan]]] $cards}] \
        [failure {kit::figures_of [kit::log_values [deck_log [dict replace $good_extra coupling 0]]] $cards}]
} -result {{missing r1_ohm} {c_inv_ff: not a number: 'nan'} {coupling is 0.0, not above 0}}

test kit-3.3 {the kit deck gets every device card, and an unknown key fails} -body {
    set map {}
    foreach name $kit::devices {
        dict set map $name sky130_fd_pr__nfet_01v8
    }
    set deck [kit::deck header.spice kit.spice $map]
    list [string match ".include header.spice\n*" $deck] [regexp {@\w+@} $deck] \
        [failure {kit::deck header.spice kit.spice [dict remove $map Cl_r]}]
} -result {1 0 {kit.spice: nothing to put in for @Cl_r@}}

# --- tables ------------------------------------------------------------------

set rows {}
foreach corner $kit::corners value {1 2 3 4 5} {
    dict set rows $corner [dict create a $value b [expr {$value * 0.5}]]
}

test kit-4.1 {a generated table reads back} -body {
    set path [makeFile [kit::table_text "generated by a test" $rows {a b}] table.txt]
    dict get [kit::read_table $path] ff_hot
} -result {a 3.0 b 1.5}

test kit-4.2 {a missing corner or figure cannot be written} -body {
    list [failure {kit::table_text "generated" [dict remove $rows sf_cold] {a b}}] \
        [failure {kit::table_text "generated" $rows {a c}}]
} -result {{no figures for sf_cold} {tt: no figure c}}

test kit-4.3 {a table that is not generated, short or garbled fails} -body {
    set text [kit::table_text "generated by a test" $rows {a b}]
    list [failure {kit::read_table [makeFile [string map {"# generated" "# written"} $text] t1.txt]}] \
        [failure {kit::read_table [makeFile [string map {"tt 1 0.5" "tt 1"} $text] t2.txt]}] \
        [failure {kit::read_table [makeFile [string map {"tt 1 0.5" "tt 1 x"} $text] t3.txt]}] \
        [failure {kit::read_table [file join [temporaryDirectory] missing.txt]}]
} -match glob -result {{*is not a generated table} {t2.txt:3: 2 columns, 3 wanted: tt 1} {*tt b: not a number: 'x'} {cannot read *missing.txt}}

test kit-4.4 {a table with a heading and no corners fails} -body {
    failure {kit::read_table [makeFile "# generated by a test\ncorner a b\n" t4.txt]}
} -match glob -result {*t4.txt has no corners}

test kit-4.5 {bad input of any sourced script gives status 2, other errors go on} -body {
    set status [kit::main nokit_mode]
    catch {error "a crash" {} {NOKIT CRASH}} crash options
    list $status [catch {kit::bad_input $options $crash kit} message] $message
} -result {2 1 {a crash}}

# --- equation study ----------------------------------------------------------

test kit-5.1 {the error is model over simulation, with its sign} -body {
    list [study::error_pct 110 100] [study::error_pct 90 100] [study::error_pct 1 0]
} -result {+10.0 -10.0 n/a}

test kit-5.2 {the largest error wins in either order, the first of equal sizes} -body {
    set a {-48.9 3 width ff_hot}
    set b {+34.4 3 current tt}
    set c {+48.9 1 fall tt}
    list [lindex [study::worst [list $a $b]] 0] [lindex [study::worst [list $b $a]] 0] \
        [lindex [study::worst [list $a $c]] 3] [lindex [study::worst [list $c $a]] 3]
} -result {-48.9 -48.9 ff_hot tt}

test kit-5.3 {no errors, or an error that is not a number, fail} -body {
    list [failure {study::worst {}}] [failure {study::worst {{n/a 1 fall tt}}}]
} -result {{no step errors} {step 1 at tt: no error figure}}

# A block table made from the model's own values must give no error in the
# steps that it feeds, which catches a swapped branch or unit
test kit-5.4 {the study compares like with like} -body {
    set kit {vth_v 0.7 alpha 1.3 k_ua_per_um 400 w_um 4 kp_ua_per_v_um 100 wp_um 8
        beta_ua_per_v2 800 vt2_v 0.8 r1_ohm 10000 c_inv_ff 250 c_sout_ff 25
        c_out_ff 1100 coupling 0.8 mirror 2}
    set values [study::model_values $kit {vtl_v 1.2 rest_v 0.6}]
    set tau0 [slew::fall_time $values]
    set tau1 [expr {$tau0 * (1 + [slew::fall_change $values])}]
    set dip0 [slew::peak_current [dict replace $values tau_in $tau0]]
    set dip1 [slew::peak_current [dict replace $values tau_in $tau1]]
    set block [dict create vtl_v 1.2 rest_v 0.6 \
        tau_r_ps [expr {1e12 * $tau0}] tau_s_ps [expr {1e12 * $tau1}] \
        n1_r_v [dict get $dip0 height] n1_s_v [dict get $dip1 height] \
        n1_r_width_ps [expr {1e12 * [dict get $dip0 width]}] \
        n1_s_width_ps [expr {1e12 * [dict get $dip1 width]}] \
        g2_r_v [expr {0.8 * [dict get $dip0 height]}] g2_s_v [expr {0.8 * [dict get $dip1 height]}] \
        q_r_fc 1 q_s_fc 1 discharge_v 1 gain_mv_per_mv 1]
    lmap row [lrange [study::compare $kit $block] 0 5] {
        expr {abs([study::error_pct [lindex $row 3] [lindex $row 4]]) < 0.05}
    }
} -result {1 1 1 1 1 1}

cleanupTests
