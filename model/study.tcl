# Equation study: each step of the slew model against the block's simulation, per corner
# tclsh model/study.tcl ?KIT_TABLE BLOCK_TABLE?

source [file join [file dirname [file normalize [info script]]] slew.tcl]
source [file join [file dirname [file normalize [info script]]] kit.tcl]

namespace eval study {
    variable vdd 1.8
    variable dvth 0.05
}

# Model values of one corner, the dict that the slew procs take
proc study::model_values {kit block} {
    variable vdd
    variable dvth
    set values [dict create vdd $vdd dvth $dvth \
        drive [dict get $block vtl_v] \
        c [expr {1e-15 * [dict get $kit c_inv_ff]}] \
        k [expr {1e-6 * [dict get $kit k_ua_per_um]}] \
        w [dict get $kit w_um] alpha [dict get $kit alpha] vth [dict get $kit vth_v] \
        kp [expr {1e-6 * [dict get $kit kp_ua_per_v_um]}] wp [dict get $kit wp_um] \
        cl [expr {1e-15 * [dict get $kit c_sout_ff]}] r1 [dict get $kit r1_ohm] \
        coupling [dict get $kit coupling] \
        beta [expr {1e-6 * [dict get $kit beta_ua_per_v2]}] \
        offset [expr {[dict get $kit vt2_v] - [dict get $block rest_v]}] \
        mirror [dict get $kit mirror] cout [expr {1e-15 * [dict get $kit c_out_ff]}]]
    return $values
}

proc study::error_pct {model simulated} {
    if {$simulated == 0} {
        return n/a
    }
    return [format %+.1f [expr {100.0 * ($model - $simulated) / $simulated}]]
}

# Model against simulation for one corner: a list of
# {step quantity unit model simulated}. A step is fed with the simulated
# output of the step before it, so its error is its own. The chain rows
# run every step from the kit values, with only V_TL and Mp2's rest level
# taken from the block.
proc study::compare {kit block} {
    variable dvth
    set values [model_values $kit $block]
    set rows {}

    # step 1
    set tau_r [expr {1e-12 * [dict get $block tau_r_ps]}]
    set tau_s [expr {1e-12 * [dict get $block tau_s_ps]}]
    lappend rows [list 1 "fall time" ps [expr {1e12 * [slew::fall_time $values]}] \
        [dict get $block tau_r_ps]]

    # step 2
    lappend rows [list 2 "fall time change" % \
        [expr {100 * [slew::fall_change $values]}] \
        [expr {100 * ($tau_s - $tau_r) / $tau_r}]]

    # step 3, from the simulated fall times
    set r1 [dict get $kit r1_ohm]
    set dip_r [slew::peak_current [dict replace $values tau_in $tau_r]]
    set dip_s [slew::peak_current [dict replace $values tau_in $tau_s]]
    set height_r [dict get $block n1_r_v]
    set height_s [dict get $block n1_s_v]
    lappend rows [list 3 "peak current in R1" uA \
        [expr {1e6 * [dict get $dip_r current]}] [expr {1e6 * $height_r / $r1}]]
    lappend rows [list 3 "dip width at n1" ps \
        [expr {1e12 * [dict get $dip_r width]}] [dict get $block n1_r_width_ps]]
    lappend rows [list 3 "charge through R1" fC \
        [expr {1e15 * [dict get $values cl] * [dict get $values vdd]}] \
        [expr {1e3 * [dict get $block n1_r_width_ps] * $height_r / (2 * $r1)}]]
    lappend rows [list 3 "dip height change" % \
        [expr {100 * ([dict get $dip_s height] / [dict get $dip_r height] - 1)}] \
        [expr {100 * ($height_s / $height_r - 1)}]]
    lappend rows [list 3 "coupling to Mp2's gate" "" [dict get $kit coupling] \
        [expr {[dict get $block g2_r_v] / $height_r}]]

    # step 4, from the simulated dips at Mp2's gate
    set width_r [expr {1e-12 * [dict get $block n1_r_width_ps]}]
    set width_s [expr {1e-12 * [dict get $block n1_s_width_ps]}]
    set charge_r [slew::edge_charge [dict replace $values \
        height [dict get $block g2_r_v] width $width_r]]
    set charge_s [slew::edge_charge [dict replace $values \
        height [dict get $block g2_s_v] width $width_s]]
    lappend rows [list 4 "charge per edge" fC [expr {1e15 * $charge_r}] \
        [dict get $block q_r_fc]]
    lappend rows [list 4 "charge change" % [expr {100 * ($charge_s / $charge_r - 1)}] \
        [expr {100 * ([dict get $block q_s_fc] / [dict get $block q_r_fc] - 1)}]]

    # the whole chain, then the chain entered at step 3 and at step 4
    set chain [slew::gain $values]
    set scale [expr {$slew::edges * [dict get $values mirror] / [dict get $values cout]}]
    set simulated_gain [dict get $block gain_mv_per_mv]
    lappend rows [list chain "discharge" V [dict get $chain discharge] \
        [dict get $block discharge_v]]
    lappend rows [list chain "gain" mV/mV [dict get $chain gain] $simulated_gain]
    set charges {}
    foreach dip [list $dip_r $dip_s] {
        lappend charges [slew::edge_charge [dict replace $values \
            height [expr {[dict get $values coupling] * [dict get $dip height]}] \
            width [dict get $dip width]]]
    }
    lassign $charges from_r from_s
    lappend rows [list "3-4" "gain from step 3" mV/mV \
        [expr {$scale * ($from_r - $from_s) / $dvth}] $simulated_gain]
    lappend rows [list 4 "gain from step 4" mV/mV \
        [expr {$scale * ($charge_r - $charge_s) / $dvth}] $simulated_gain]
    return $rows
}

# The error of largest size among {error step quantity corner} items;
# the first of equal sizes wins, and an error that is not a number fails
proc study::worst {errors} {
    set worst {}
    foreach item $errors {
        set error [lindex $item 0]
        if {![string is double -strict $error]} {
            kit::bad "step [lindex $item 1] at [lindex $item 3]: no error figure"
        }
        if {$worst eq "" || abs($error) > abs([lindex $worst 0])} {
            set worst $item
        }
    }
    if {$worst eq ""} {
        kit::bad "no step errors"
    }
    return $worst
}

# Design review R2 at one corner: the charge change for the simulated
# slower edge, with Mp2 switching at 0.4 of the faster dip's height at its
# gate, for a width-following and for the square-law charge
proc study::sign_case {kit block} {
    set values [model_values $kit $block]
    set charges {switch_charge {} edge_charge {}}
    set offset {}
    foreach tau [list [dict get $block tau_r_ps] [dict get $block tau_s_ps]] {
        set dip [slew::peak_current [dict replace $values tau_in [expr {1e-12 * $tau}]]]
        set gate [expr {[dict get $values coupling] * [dict get $dip height]}]
        if {$offset eq ""} {
            set offset [expr {0.4 * $gate}]
        }
        foreach kind {switch_charge edge_charge} {
            dict lappend charges $kind [slew::$kind [dict create current 1e-6 \
                beta [dict get $values beta] height $gate \
                width [dict get $dip width] offset $offset]]
        }
    }
    lmap kind {switch_charge edge_charge} {
        lassign [dict get $charges $kind] fast slow
        expr {100 * ($slow / $fast - 1)}
    }
}

proc study::number {value} {
    return [format %.4g $value]
}

# One table a quantity, the corners as rows, in reStructuredText
proc study::tables {kit_rows block_rows} {
    set corners $::kit::corners
    set results {}
    foreach corner $corners {
        dict set results $corner [compare [dict get $kit_rows $corner] \
            [dict get $block_rows $corner]]
    }
    set text {}
    set errors {}
    set count [llength [dict get $results [lindex $corners 0]]]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex [dict get $results [lindex $corners 0]] $index] step quantity unit
        set label [expr {$unit eq "" ? $quantity : "$quantity, $unit"}]
        lappend text "" "Step $step, $label" "" \
            "=======  ==========  ==========  ========" \
            "corner   model       simulation  error %" \
            "=======  ==========  ==========  ========"
        foreach corner $corners {
            lassign [lindex [dict get $results $corner] $index] - - - model simulated
            set error [error_pct $model $simulated]
            lappend text [format "%-7s  %-10s  %-10s  %s" $corner [number $model] \
                [number $simulated] $error]
            if {$step in {1 2 3 4} && $unit ne "mV/mV"} {
                lappend errors [list $error $step $quantity $corner]
            }
        }
        lappend text "=======  ==========  ==========  ========"
    }
    # every error in one table
    set rule "=====  ========================  [join [lrepeat [llength $corners] ========] {  }]"
    lappend text "" "Error of the model, %" "" $rule \
        [string trimright [format "%-5s  %-24s  %s" step quantity \
            [join [lmap corner $corners {format %-8s $corner}] {  }]]] $rule
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex [dict get $results [lindex $corners 0]] $index] step quantity
        set cells {}
        foreach corner $corners {
            lassign [lindex [dict get $results $corner] $index] - - - model simulated
            lappend cells [format %-8s [error_pct $model $simulated]]
        }
        lappend text [string trimright [format "%-5s  %-24s  %s" $step $quantity [join $cells {  }]]]
    }
    lappend text $rule

    # the sign of the reading, design review R2
    lappend text "" "Charge change for the slower edge, switching at 0.4 of the dip, %" "" \
        "=======  ===============  ==========" \
        "corner   width-following  square law" \
        "=======  ===============  =========="
    foreach corner $corners {
        lassign [sign_case [dict get $kit_rows $corner] [dict get $block_rows $corner]] width square
        lappend text [format "%-7s  %-15s  %s" $corner [format %+.1f $width] [format %+.1f $square]]
    }
    lappend text "=======  ===============  =========="

    lassign [worst $errors] error step quantity corner
    lappend text "" "Largest step error: $error % in step $step ($quantity) at $corner."
    return [join $text \n]
}

proc study::main {arguments} {
    set kit_path [file join $::kit::root model kit_values.txt]
    set block_path [file join $::kit::root model block_values.txt]
    if {[llength $arguments] == 2} {
        lassign $arguments kit_path block_path
    } elseif {[llength $arguments] != 0} {
        puts stderr "usage: tclsh model/study.tcl ?KIT_TABLE BLOCK_TABLE?"
        return 2
    }
    try {
        puts [tables [kit::read_table $kit_path] [kit::read_table $block_path]]
    } on error {message options} {
        kit::bad_input $options $message study
    }
    return 0
}

if {[info exists argv0] && [file tail $argv0] eq "study.tcl"} {
    exit [study::main $argv]
}
