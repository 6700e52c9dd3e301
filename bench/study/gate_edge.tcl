# Gate edge against the fall of the inverter under test, with parts taken from their extraction, outside CI
# tclsh bench/study/gate_edge.tcl run PART[,PART...]|schematic ?CORNER[,CORNER...]?
# tclsh bench/study/gate_edge.tcl table OUTPUT

source [file join [file dirname [file normalize [info script]]] extracted_part.tcl]

namespace eval edge {
    variable root $::variant::root
    variable corners {sf_cold ff_hot}
    variable jobs 3

    # the 12th measured edge of the model study's sequence, with the gate of
    # Mn0_r on DRV_R, and each figure that its deck prints
    variable deck bench/study/gate_edge.spice
    variable figures {gate_rise_ps tau_r_ps vtl_v gate_peak_v idd_ua}
}

proc edge::bad {message} {
    return -code error -errorcode {EDGE BAD_INPUT} $message
}

# Rows of the table from the output of signoff sim: the rise of G_R from 10
# to 90 % of V_TL, the fall of inv_r from 90 to 10 % of VDD (the deck prints
# it as a full-swing ramp, tau_r_ps, which is the 90 to 10 % time over 0.8),
# and which of the two is the longer; the ramp and the mean VDD current
# over the first 12 pulses are printed beside them.
# Every asked corner must be there.
proc edge::table {output corners} {
    variable figures
    set rows [variant::figures $output steps]
    if {![llength $corners]} {
        bad "no corner to report"
    }
    set result {}
    foreach corner $corners {
        if {![dict exists $rows $corner]} {
            bad "no figures for corner $corner in the output"
        }
        set values [dict get $rows $corner]
        foreach figure $figures {
            if {![dict exists $values $figure]} {
                bad "corner $corner has no $figure"
            }
            set text [dict get $values $figure]
            if {![string is double -strict $text] || $text <= 0 || $text > 1e9} {
                bad "corner $corner: $figure is not a positive number: '$text'"
            }
        }
        set rise [expr {double([dict get $values gate_rise_ps])}]
        set fall [expr {0.8 * [dict get $values tau_r_ps]}]
        set longer [expr {$rise > $fall ? "gate edge" : "fall"}]
        lappend result [dict create corner $corner rise_ps $rise fall_ps $fall \
            ramp_ps [dict get $values tau_r_ps] vtl_v [dict get $values vtl_v] \
            peak_v [dict get $values gate_peak_v] idd_ua [dict get $values idd_ua] longer $longer]
    }
    return $result
}

proc edge::format_table {title rows} {
    set lines [list $title "corner    V_TL V   G_R top V   G_R rise ps   inv_r fall ps   inv_r ramp ps   IDD uA   longer"]
    foreach row $rows {
        lappend lines [format "%-9s %6.3f   %9.3f   %11.0f   %13.0f   %13.0f   %6.1f   %s" [dict get $row corner] \
            [dict get $row vtl_v] [dict get $row peak_v] [dict get $row rise_ps] [dict get $row fall_ps] \
            [dict get $row ramp_ps] [dict get $row idd_ua] [dict get $row longer]]
    }
    return [join $lines \n]
}

proc edge::run {list places} {
    variable root
    variable deck
    variable jobs
    if {$list eq "schematic"} {
        set text [variant::read_text [file join $root build spice hci_sensor.spice]]
        set name schematic
        set sources "the schematic"
    } else {
        set parts [lsort -command extracted::rank [extracted::parts $list]]
        lassign [extracted::compose $parts] text sources
        set name [join $parts _]
        set sources [join $sources {, }]
    }
    set relative build/study/gate_edge_$name
    set folder [file join $root $relative]
    file delete -force $folder
    file mkdir $folder
    variant::write_text [file join $folder hci_sensor.spice] $text
    variant::write_text [file join $folder steps.toml] \
        [variant::config $relative/hci_sensor.spice [list [list steps $deck ""]]]
    set command [list signoff sim $relative/steps.toml steps --schematic --out $relative/sim \
        -j $jobs --corner [join $places ,]]
    cd $root
    catch {exec {*}$command 2>@1} output
    regsub {\n?child process exited abnormally$} $output {} output
    variant::write_text [file join $folder sim.txt] $output\n
    puts [format_table "gate edge, run gate_edge_$name ($sources)" [table $output $places]]
    return 0
}

proc edge::main {arguments} {
    variable corners
    set usage "usage: tclsh bench/study/gate_edge.tcl run PART\[,PART...\]|schematic ?CORNER\[,CORNER...\]?\
        | table OUTPUT"
    try {
        switch -- [lindex $arguments 0] {
            run {
                if {[llength $arguments] < 2 || [llength $arguments] > 3} {
                    bad "wrong number of arguments\n$usage"
                }
                set places $corners
                if {[llength $arguments] == 3} {
                    set places [split [lindex $arguments 2] ,]
                }
                foreach corner $places {
                    if {$corner ni $::extracted::corners} {
                        bad "unknown corner '$corner'; the corners are $::extracted::corners"
                    }
                }
                return [run [lindex $arguments 1] $places]
            }
            table {
                if {[llength $arguments] != 2} {
                    bad "wrong number of arguments\n$usage"
                }
                set output [variant::read_text [lindex $arguments 1]]
                set rows [variant::figures $output steps]
                puts [format_table "gate edge, [lindex $arguments 1]" [table $output [dict keys $rows]]]
                return 0
            }
            default {
                bad "unknown mode '[lindex $arguments 0]'\n$usage"
            }
        }
    } trap {EDGE BAD_INPUT} {message} {
        puts stderr "gate_edge: error: $message"
        return 2
    } trap {EXTRACTED BAD_INPUT} {message} {
        puts stderr "gate_edge: error: $message"
        return 2
    } trap {VARIANT BAD_INPUT} {message} {
        puts stderr "gate_edge: error: $message"
        return 2
    }
}

if {[info exists argv0] && [file tail $argv0] eq "gate_edge.tcl"} {
    exit [edge::main $argv]
}
