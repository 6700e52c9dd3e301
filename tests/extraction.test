# Extracted capacitance read by checks/net_match.tcl against the sign-off's own wiring figure
package require tcltest 2
package require json
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join $root checks net_match.tcl]

# wiring figure of a cell from a sign-off run
proc wiring_ff {cell {config primitives}} {
    global root
    set path [file join $root build signoff $config report.json]
    if {![file readable $path]} {
        error "no $path: run signoff run signoff/$config.toml first"
    }
    set chan [open $path r]
    set report [json::json2dict [read $chan]]
    close $chan
    set key $cell.wiring_fF
    if {![dict exists $report figures $key]} {
        error "$path has no figure $key"
    }
    return [dict get $report figures $key]
}

# The sum of every capacitor card that net_match reads must equal the
# wiring capacitance that the sign-off reports for the same cell, which
# catches a unit or suffix slip in our reader.
foreach {cell config} {pw_inverter_pair primitives pw_resistor_array primitives hci_front hci_sensor hci_drivers hci_sensor} {
    test extraction-$cell "capacitance read from $cell agrees with the sign-off's wiring figure" -body {
        set caps [net_match::read_netlist [file join $root build extracted $cell.spice]]
        set total 0.0
        foreach cap $caps {
            set total [expr {$total + [lindex $cap 3]}]
        }
        set reported [wiring_ff $cell $config]
        if {abs($total - $reported) > 0.01 * $reported} {
            error "$total fF read from build/extracted/$cell.spice, $reported fF in report.json"
        }
        return ok
    } -result ok
}

cleanupTests
