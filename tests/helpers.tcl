# Shared test helpers

package require csv

set root [file normalize [file join [file dirname [info script]] ..]]

# run one generator call in a fresh Magic; return "ok" or the error text
proc generate {file call} {
    return [lindex [generate_cell $file $call {}] 0]
}

# As generate, but also return the text of the saved CELL.mag ("" if none).
proc generate_cell {file call cell} {
    global root
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : [file join / tmp]}]
    set dir [file join $base pw_generate_[pid]_[clock clicks]]
    file mkdir $dir
    try {
        set script [file join $dir run.tcl]
        set out [open $script w]
        puts $out [list cd $dir]
        puts $out [list source [file join $root prim $file]]
        puts $out "if {\[catch {$call} message\]} { puts \"RESULT error: \$message\" } else { puts {RESULT ok} }"
        puts $out {quit -noprompt}
        close $out
        set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
        # a hung Magic must fail the case, not stall the suite
        set log [exec timeout 300 magic -dnull -noconsole -rcfile $rc $script 2>@1]
        set mag {}
        set path [file join $dir $cell.mag]
        if {$cell ne {} && [file exists $path]} {
            set chan [open $path r]
            set mag [read $chan]
            close $chan
        }
    } finally {
        file delete -force $dir
    }
    if {![regexp -line {^RESULT (.*)$} $log -> result]} {
        error "no result line from Magic:\n$log"
    }
    return [list $result $mag]
}

# value of a spec row at one corner, from the primitives sign-off run
proc signoff_value {row where} {
    global root
    set path [file join $root build signoff primitives spec values.csv]
    if {[info exists ::env(PW_VALUES)]} {
        set path $::env(PW_VALUES)
    }
    if {![file readable $path]} {
        error "no $path: run signoff run signoff/primitives.toml first"
    }
    set chan [open $path r]
    set lines [split [string trim [read $chan]] \n]
    close $chan
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header '[lindex $lines 0]'"
    }
    set found {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$path: garbled line '$line'"
        }
        lassign $fields name place value
        if {$name eq $row && $place eq $where} {
            if {![string is double -strict $value]} {
                error "$path: row $row at $where is not a number: '$value'"
            }
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "$path: [llength $found] values for row $row at $where"
    }
    return [lindex $found 0]
}
