# Tests of checks/capm_straddle.py (rule capm.10)
package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root checks capm_straddle.py]
set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set folder [file join $base pw_capm_[pid]]

# The tests fail rather than skip without KLayout's Python.
proc python {} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set: it must name a Python with the klayout module"
    }
    return $::env(PYTHON_EXE)
}

# Run the check. Returns {exit-status last-line}.
proc straddle {gds} {
    global script
    set status 0
    if {[catch {exec [python] $script $gds 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status [lindex [split [string trim $output] \n] end]]
}

# As straddle, but the count of each layer as a dict
proc layer_counts {gds} {
    global script
    catch {exec [python] $script $gds 2>@1} output
    set counts {}
    foreach {- name count} [regexp -all -inline -line {^(\w+) \d+/\d+: (\d+)} $output] {
        dict set counts $name $count
    }
    return $counts
}

proc case {name} {
    global folder
    return [file join $folder $name.gds]
}

# cases
file delete -force $folder
file mkdir $folder
set written [catch {exec [python] [file join $root tests cases capm_cases.py] $folder 2>@1} message]

test capm-cases {the cases are written} -body {
    list $written $message
} -result {0 {}}

test capm-inside {poly wholly under a unit passes} -body {
    straddle [case inside]
} -result {0 {capm straddle: PASS}}
test capm-crossing {poly 0.005 um across a unit edge fails} -body {
    straddle [case crossing]
} -result {1 {capm straddle: FAIL (1 shapes)}}
test capm-gap {poly 0.005 um outside a unit edge passes} -body {
    straddle [case gap]
} -result {0 {capm straddle: PASS}}
test capm-touching {poly that touches a unit edge from outside passes} -body {
    straddle [case touching]
} -result {0 {capm straddle: PASS}}
test capm-covering {nwell and met1 that cover a whole unit pass} -body {
    straddle [case covering]
} -result {0 {capm straddle: PASS}}
test capm-met1 {a met1 straddle fails} -body {
    straddle [case met1]
} -result {1 {capm straddle: FAIL (1 shapes)}}
test capm-tap {a tap straddle fails} -body {
    straddle [case tap]
} -result {1 {capm straddle: FAIL (1 shapes)}}
test capm-first-unit {a straddle under the first of two units fails} -body {
    straddle [case first_unit]
} -result {1 {capm straddle: FAIL (1 shapes)}}
test capm-second-unit {a straddle under the second of two units fails} -body {
    straddle [case second_unit]
} -result {1 {capm straddle: FAIL (1 shapes)}}
test capm-none {a layout without capm passes and says so} -body {
    catch {exec [python] $script [case no_capm] 2>@1} output
    split $output \n
} -result {{no capm in no_capm} {capm straddle: PASS}}

# By hand: three poly strips under the first unit with one over its top edge
# (1), an inner piece of poly joined to a tail over the second unit's right
# edge (1), li1 from one unit to the other (1), met1 and nwell covering units,
# tap touching the second unit and diff under it (0), so 3 shapes.
test capm-hand {the hand count of a mixed, hierarchical layout} -body {
    list [straddle [case hand]] [layer_counts [case hand]]
} -result {{1 {capm straddle: FAIL (3 shapes)}} {nwell 0 diff 0 tap 0 poly 2 li1 1 met1 0}}

# bad input
test capm-missing {a missing file is bad input} -body {
    straddle [case nothing]
} -match glob -result {2 {*cannot read*}}
test capm-garbled {a garbled GDS is bad input} -body {
    straddle [case garbled]
} -match glob -result {2 {*cannot read*}}
test capm-cut-short {a GDS cut short is bad input} -body {
    straddle [case cut_short]
} -match glob -result {2 {*cannot read*}}
test capm-oasis {an OASIS file is bad input} -body {
    straddle [file join $folder inside.oas]
} -match glob -result {2 {*is not GDS}}
test capm-two-tops {a GDS with two top cells is bad input} -body {
    straddle [case two_tops]
} -match glob -result {2 {*2 top cells*}}

# Drawn parts and MiM test cells, from make layouts. A missing GDS fails.
set makefile [open [file join $root Makefile] r]
set drawn {}
regexp -line {^DRAWN\s*:=\s*(.*)$} [read $makefile] -> drawn
close $makefile

test capm-drawn {the Makefile names the drawn parts} -body {
    expr {[llength $drawn] > 0}
} -result 1
foreach part $drawn {
    test capm-part-$part "drawn part $part" -body {
        straddle [file join $root build gds $part.gds]
    } -result {0 {capm straddle: PASS}}
}
foreach cell {pw_mim_array pw_mim_floating} {
    test capm-cell-$cell "test cell $cell" -body {
        straddle [file join $root build gds $cell.gds]
    } -result {0 {capm straddle: PASS}}
}

file delete -force $folder
cleanupTests
