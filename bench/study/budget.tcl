# Swing window and Mp2 headroom of one chain run, from its logs
# tclsh bench/study/budget.tcl NAME

source [file join [file dirname [file normalize [info script]]] chain.tcl]

namespace eval budget {
    # measurement window, first to last measured edge
    variable window 480e-9
}

proc budget::parameters {folder} {
    set path [file join $folder params.txt]
    if {[catch {open $path r} chan]} {
        chain::bad "cannot read [file tail $path]; run chain.tcl first"
    }
    set text [read $chan]
    close $chan
    if {[catch {dict size $text}]} {
        chain::bad "params.txt is garbled"
    }
    return $text
}

# The rest droop is Mp2's rest current mirrored into Cl over the whole
# window. Cl is taken at the corner from the drawn side, since the deck
# draws it for its nominal value only.
proc budget::row {corner sizes values} {
    variable window
    variable ::chain::cap_corner
    variable ::chain::mim
    dict with sizes {}
    dict with values {}

    lassign [dict get $mim [dict get $cap_corner $corner]] area_cap edge
    set side [format %.3f [chain::mim_side $cl]]
    set cl_corner [expr {$area_cap * ($side + $edge) ** 2}]
    set droop [expr {$ip2_rest * $ratio * $window / $cl_corner}]
    set discharge [expr {$vdd - $outr}]
    set cells [list $corner \
        [format %.3f [expr {1e12 * $cl_corner}]] \
        [format %.1f [expr {1e3 * $droop}]] \
        [format %.1f [expr {100 * $droop / $discharge}]] \
        [format %.3f [expr {$vdd - $g2r_rest}]] \
        [format %.3f [expr {$vdd - $g2r_min}]] \
        [format %.3f [expr {$vdd - $d2r_max}]] \
        [format %.3f [expr {$g2r_rest - $g2r_min}]]]
    return "| [join $cells { | }] |"
}

proc budget::main {arguments} {
    set usage "usage: tclsh bench/study/budget.tcl NAME"
    try {
        if {[llength $arguments] != 1} {
            chain::bad "wrong number of arguments\n$usage"
        }
        set name [lindex $arguments 0]
        set folder [file join $chain::root build study $name]
        set sizes [parameters $folder]
        set lines [list \
            "| corner | Cl pF | rest droop mV | rest share % | Vsg rest V | Vsg peak V | Vsd min V | gate dip V |" \
            "|---|---|---|---|---|---|---|---|"]
        foreach corner $chain::corners {
            set values [chain::results [file join $folder $corner.log]]
            lappend lines [row $corner $sizes $values]
        }
    } trap {CHAIN BAD_INPUT} {message} {
        puts stderr "budget: error: $message"
        return 2
    }
    set text [join $lines \n]
    chain::write [file join $folder budget.md] $text\n
    puts $name
    puts $text
    return 0
}

if {[info exists argv0] && [file tail $argv0] eq "budget.tcl"} {
    exit [budget::main $argv]
}
