# Tests of bench/study/gate_edge.tcl, with printed figures in tests/cases/gate_edge/
package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] bench study gate_edge.tcl]
set cases [file join $here cases gate_edge]

proc read_case {name} {
    variant::read_text [file join $::cases $name]
}

# one corner's printed figures
proc line {corner rise tau} {
    return "steps $corner: vtl_v=1.15, tau_r_ps=$tau, gate_rise_ps=$rise, gate_peak_v=1.1, idd_ua=95"
}

# table
test table-figures {the fall is 0.8 of the printed ramp, and each corner says which is longer} -body {
    lmap row [edge::table [read_case two_corners.txt] {sf_cold ff_hot}] {
        list [dict get $row corner] [dict get $row rise_ps] [dict get $row fall_ps] [dict get $row longer]
    }
} -result {{sf_cold 3667.2 1582.0 {gate edge}} {ff_hot 442.0 767.0 fall}}
test table-just-longer {a rise 0.1 ps above the fall is the longer} -body {
    dict get [lindex [edge::table [line tt 800.1 1000] tt] 0] longer
} -result {gate edge}
test table-just-shorter {a rise 0.1 ps below the fall is not} -body {
    dict get [lindex [edge::table [line tt 799.9 1000] tt] 0] longer
} -result fall
test table-order {two corners in either order give the same rows} -body {
    set text "[line tt 500 1000]\n[line sf_cold 1500 1000]"
    set swapped "[line sf_cold 1500 1000]\n[line tt 500 1000]"
    expr {[edge::table $text {tt sf_cold}] eq [edge::table $swapped {tt sf_cold}]}
} -result 1
test table-missing-corner {a corner that the output lacks fails} -body {
    edge::table [read_case two_corners.txt] {sf_cold tt}
} -returnCodes error -result {no figures for corner tt in the output}
test table-missing-figure {a corner without the gate rise fails} -body {
    edge::table [read_case missing_rise.txt] sf_cold
} -returnCodes error -result {corner sf_cold has no gate_rise_ps}
test table-garbled {a figure that is no number fails} -body {
    edge::table [read_case garbled.txt] sf_cold
} -returnCodes error -match glob -result {corner sf_cold: gate_rise_ps is not a positive number*}
test table-failed-run {a run whose measurement failed has no figures and fails} -body {
    edge::table [read_case failed_run.txt] sf_cold
} -returnCodes error -result {corner sf_cold has no gate_rise_ps}
test table-zero {a zero rise fails} -body {
    edge::table [line tt 0 1000] tt
} -returnCodes error -match glob -result {corner tt: gate_rise_ps is not a positive number*}
test table-none {no corner to report fails} -body {
    edge::table [read_case two_corners.txt] {}
} -returnCodes error -result {no corner to report}

# command line
test main-table {the table mode prints one row a corner} -body {
    set chan [open |[list [info nameofexecutable] [file join [file dirname $here] bench study gate_edge.tcl] \
        table [file join $cases two_corners.txt]] r]
    set text [read $chan]
    close $chan
    lrange [split [string trim $text] \n] 2 end
} -result {{sf_cold    1.146       1.134          3667            1582            1978    110.9   gate edge} {ff_hot     1.165       1.150           442             767             959     94.1   fall}}
test main-garbled {the table mode on a garbled output exits with status 2} -body {
    catch {exec [info nameofexecutable] [file join [file dirname $here] bench study gate_edge.tcl] \
        table [file join $cases garbled.txt]} message options
    list [lindex [dict get $options -errorcode] end] [string match {gate_edge: error:*} $message]
} -result {2 1}
test main-empty {the table mode on an output without figures exits with status 2} -body {
    catch {exec [info nameofexecutable] [file join [file dirname $here] bench study gate_edge.tcl] \
        table [file join $cases failed_run.txt]} message options
    lindex [dict get $options -errorcode] end
} -result 2
test main-corner {an unknown corner is refused before anything runs} -body {
    catch {exec [info nameofexecutable] [file join [file dirname $here] bench study gate_edge.tcl] \
        run schematic nokit_cold} message options
    list [lindex [dict get $options -errorcode] end] $message
} -result {2 {gate_edge: error: unknown corner 'nokit_cold'; the corners are tt ss_cold ff_hot sf_cold fs_hot}}

cleanupTests
