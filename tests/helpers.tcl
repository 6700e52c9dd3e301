# Shared test helpers

set root [file normalize [file join [file dirname [info script]] ..]]

# run one generator call in a fresh Magic; return "ok" or the error text
proc generate {file call} {
    global root
    set dir [file join [temporaryDirectory] gen[pid][clock clicks]]
    file mkdir $dir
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
    file delete -force $dir
    if {![regexp -line {^RESULT (.*)$} $log -> result]} {
        error "no result line from Magic:\n$log"
    }
    return $result
}
