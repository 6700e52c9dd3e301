# Threshold-shift sweep of one sizing at the five corners, 0 to 100 mV in 10 mV steps
# tclsh bench/study/sweep.tcl NAME ?OVERRIDES? ?CORNERS?

source [file join [file dirname [file normalize [info script]]] chain.tcl]
source [file join $chain::root bench figures.tcl]

namespace eval sweep {
    variable steps_mv {0 10 20 30 40 50 60 70 80 90 100}
}

# The figures use the product figure code, so the study and the sweep
# bench share one definition of gain, nonlinearity and range.
proc sweep::row {corner outputs clip} {
    variable steps_mv
    set steps {}
    # The deck reads once, so the first reading stands in for the second,
    # which none of these figures uses.
    foreach step $steps_mv {out_s out_r} $outputs {
        dict set steps $step [list $out_s $out_r $out_s $out_r]
    }
    lassign [figures::nonlinearity $steps] nonlinearity linear_note
    lassign [figures::range $steps $clip] range range_note
    set notes {}
    foreach note [list $linear_note $range_note] {
        if {$note ne ""} {
            lappend notes "$corner: $note"
        }
    }
    set readings [lmap step $steps_mv {
        format %.1f [figures::reading $steps $step 1]
    }]
    set cells [list $corner \
        [format %.3f [figures::gain $steps]] \
        [format %.1f $nonlinearity] \
        $range \
        [format %.3f [figures::reading $steps 0 1]] \
        [join $readings]]
    return [list "| [join $cells { | }] |" $notes]
}

proc sweep::main {arguments} {
    variable steps_mv
    set usage "usage: tclsh bench/study/sweep.tcl NAME ?OVERRIDES? ?CORNERS?"
    try {
        lassign [chain::arguments $arguments $usage] name overrides sizes chosen
        set clip [figures::clip_level]
        set folder [chain::prepare $name $sizes]
        set decks {}
        foreach corner $chosen {
            foreach step $steps_mv {
                set deck [format %s_d%03d.spice $corner $step]
                dict set sizes dvth [expr {$step / 1000.0}]
                chain::write [file join $folder $deck] \
                    [chain::deck $sizes $corner "$name dvth $step mV"]
                lappend decks $deck
            }
        }
        set failures [chain::run $folder $decks]

        set lines [list \
            "| corner | gain mV/mV | nonlinearity % | range mV | zero offset mV | reading mV at 0, 10 .. 100 mV |" \
            "|---|---|---|---|---|---|"]
        set notes {}
        foreach corner $chosen {
            set outputs {}
            foreach step $steps_mv {
                set deck [format %s_d%03d.spice $corner $step]
                if {[dict exists $failures $deck]} {
                    break
                }
                try {
                    set values [chain::results [file join $folder [file rootname $deck].log]]
                    lappend outputs [dict get $values outs] [dict get $values outr]
                } trap {CHAIN BAD_INPUT} {message} {
                    dict set failures $deck $message
                    break
                }
            }
            if {[llength $outputs] != 2 * [llength $steps_mv]} {
                lappend lines "| $corner | failed | failed | failed | failed | failed |"
                continue
            }
            lassign [row $corner $outputs $clip] line more
            lappend lines $line
            lappend notes {*}$more
        }
        set text [join $lines \n]
        chain::write [file join $folder sweep.md] $text\n
    } trap {CHAIN BAD_INPUT} {message} {
        puts stderr "sweep: error: $message"
        return 2
    } trap {FIGURES BAD_INPUT} {message} {
        puts stderr "sweep: error: $message"
        return 2
    }
    puts "$name {$overrides}, clip level $clip V"
    puts $text
    foreach note $notes {
        puts $note
    }
    return [chain::report $failures]
}

if {[info exists argv0] && [file tail $argv0] eq "sweep.tcl"} {
    exit [sweep::main $argv]
}
