# Tests of bench/study/selectivity.tcl. The netlist, deck and tables are in
# tests/cases/selectivity/, each table with its figures worked by hand in
# its header comment.

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] bench study selectivity.tcl]
set cases [file join $here cases selectivity]
source $script

proc case {name} {
    global cases
    return [file join $cases $name]
}

proc read_case {name} {
    set chan [open [case $name] r]
    set text [read $chan]
    close $chan
    return $text
}

# lines of a netlist whose first field is NAME
proc lines_of {text name} {
    set found {}
    foreach line [split $text \n] {
        if {[string equal -nocase [lindex [regexp -all -inline {\S+} $line] 0] $name]} {
            lappend found $line
        }
    }
    return $found
}

# Gate voltage of the shifted device less its old gate net, per volt of
# shift, read off the Vsel line: -1 for a gate at net minus shift
proc gate_sense {text net} {
    set lines [lines_of $text Vsel]
    if {[llength $lines] != 1} {
        error "[llength $lines] Vsel lines"
    }
    lassign [regexp -all -inline {\S+} [lindex $lines 0]] name plus minus kind value
    if {$kind ne "dc" || $value ne "{sel_shift}"} {
        error "Vsel is not a dc source of sel_shift: [lindex $lines 0]"
    }
    if {$plus eq $net && $minus eq "sel_gate"} {
        return -1
    }
    if {$plus eq "sel_gate" && $minus eq $net} {
        return 1
    }
    error "Vsel does not join $net and sel_gate: [lindex $lines 0]"
}

# Run the script as a subprocess. Returns {exit-status stdout stderr}.
proc run {args} {
    global script
    close [file tempfile errors]
    set status 0
    try {
        if {[catch {exec [info nameofexecutable] $script {*}$args << "" 2> $errors} \
                output options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                return -options $options $output
            }
            set status [lindex $code 2]
            regsub {\n?child process exited abnormally$} $output {} output
        }
    } finally {
        set chan [open $errors r]
        set stderr [string trimright [read $chan] \n]
        close $chan
        file delete $errors
    }
    return [list $status $output $stderr]
}

# netlist edit
test insert-nfet {an NMOS gate sees its net minus the shift} -body {
    set text [selectivity::insert [read_case block.spice] Mn1_s]
    list [lindex [lindex [lines_of $text XMn1_s] 0] 2] [gate_sense $text inv_s]
} -result {sel_gate -1}

test insert-pfet {a PMOS gate sees its net plus the shift} -body {
    set text [selectivity::insert [read_case block.spice] Mmo_p_s]
    list [lindex [lindex [lines_of $text XMmo_p_s] 0] 2] [gate_sense $text pg_s]
} -result {sel_gate 1}

test insert-one-gate {the other devices on the gate net and the other branch keep their gates} -body {
    set text [selectivity::insert [read_case block.spice] Mn1_s]
    set gates {}
    foreach device {XMn1_s XMn1_r XMp1_s XMn0_s} {
        lappend gates [lindex [lindex [lines_of $text $device] 0] 2]
    }
    list $gates [regexp -all {sel_gate} $text]
} -result {{sel_gate inv_r inv_s G_S} 2}

test insert-continued {a device line continued with + keeps its parameters} -body {
    set line [lindex [lines_of [selectivity::insert [read_case block.spice] Mn1_s] XMn1_s] 0]
    lrange $line 5 end
} -result {sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1}

test insert-inside {the source goes inside the subcircuit, after the device} -body {
    set lines [split [selectivity::insert [read_case block.spice] Mn0_s] \n]
    set source [lsearch -glob $lines Vsel*]
    list [string match XMn0_s* [lindex $lines $source-1]] \
        [expr {$source > [lsearch -glob $lines .subckt*]}] \
        [expr {$source < [lsearch -glob $lines .ends*]}] \
        [gate_sense [join $lines \n] G_S]
} -result {1 1 1 -1}

test insert-unknown {a device that is not in the netlist is refused} -body {
    selectivity::insert [read_case block.spice] Mn9_s
} -returnCodes error -result {no device Mn9_s in the netlist}

test insert-no-branch {a name without its branch suffix is refused, not applied to both} -body {
    selectivity::insert [read_case block.spice] Mn1
} -returnCodes error -result {no device Mn1 in the netlist}

test insert-resistor {a resistor is refused} -body {
    selectivity::insert [read_case block.spice] R1_s
} -returnCodes error -match glob -result {R1_s is not a FET*}

test insert-capacitor {a MiM capacitor is refused} -body {
    selectivity::insert [read_case block.spice] Cl_s
} -returnCodes error -match glob -result {Cl_s is not a FET*}

test insert-taken {a netlist that already has the shift's gate net is refused} -body {
    selectivity::insert "[read_case block.spice]\nXMx sel_gate a b b sky130_fd_pr__nfet_01v8" Mn1_s
} -returnCodes error -result {the netlist already has a net sel_gate}

# study deck
test deck-steps {the deck steps the shift from 0 with dvth left at 0} -body {
    set text [selectivity::deck [read_case sweep.spice] title {0 20 50}]
    list [regexp -all -inline -line {^alterparam .*$} $text] \
        [regexp -all -line {^tran 1n 1990n 0 200p$} $text] \
        [regexp -all -line {at=985n$} $text] \
        [regexp -line {^\.param sel_shift=0$} $text] \
        [regexp -line {^\.param dvth=0 } $text]
} -result {{{alterparam sel_shift = 0.0} {alterparam sel_shift = 0.02} {alterparam sel_shift = 0.05}} 3 6 1 1}

test deck-table {the first step starts the table and the others add to it} -body {
    set text [selectivity::deck [read_case sweep.spice] title {0 -50 50}]
    regexp -all -inline -line {^echo \S+ .* (>>?) selectivity.txt$} $text
} -result {{echo 0 $&reading_mv $&out_s1 $&out_r1 > selectivity.txt} > {echo -50 $&reading_mv $&out_s1 $&out_r1 >> selectivity.txt} >> {echo 50 $&reading_mv $&out_s1 $&out_r1 >> selectivity.txt} >>}

test deck-no-cell {the deck leaves out the sweep's copy of the cell and its control block} -body {
    set text [selectivity::deck [read_case sweep.spice] title {0 50}]
    list [string first .subckt $text] [string first sweep.txt $text] \
        [lindex [split $text \n] 0]
} -result {-1 -1 {* title}}

test deck-no-control {a sweep deck without a control block fails} -body {
    selectivity::deck [string map {.control * .endc *} [read_case sweep.spice]] title {0 50}
} -returnCodes error -result {the sweep deck has no .control block}

test deck-no-read {a sweep deck without the first read fails} -body {
    selectivity::deck [string map {out_s1 out_x1} [read_case sweep.spice]] title {0 50}
} -returnCodes error -result {the sweep deck has no first read of out_s}

test deck-first-step {a step list that does not start at 0 fails} -body {
    selectivity::deck [read_case sweep.spice] title {20 50}
} -returnCodes error -result {the first step must be 0 mV}

# tables and figures
test table-nominal {the hand-made table gives 2.5 mV, 0.05 mV/mV and 40 mV} -body {
    set table [selectivity::read_table [case nominal.txt]]
    list [format %.3f [selectivity::change $table 50]] \
        [format %.4f [selectivity::per_mv $table]] \
        [format %.4f [selectivity::per_mv $table 20]] \
        [selectivity::limit_text [selectivity::per_mv $table]]
} -result {2.500 0.0500 0.0500 40}

test table-falling {a falling table gives a negative gain and a positive limit shift} -body {
    set table [selectivity::read_table [case falling.txt]]
    set gain [selectivity::per_mv $table]
    list [format %.4f $gain] [selectivity::sign $gain] [selectivity::limit_text $gain]
} -result {-0.0200 - 100}

test table-flat {a flat table reaches the limit at no shift} -body {
    set gain [selectivity::per_mv [selectivity::read_table [case flat.txt]]]
    list $gain [selectivity::sign $gain] [selectivity::limit_text $gain]
} -result {0.0 0 none}

test table-row {a row holds change, gain, sign, limit, share and the 20 mV gain} -body {
    selectivity::row Mn1_s [selectivity::read_table [case nominal.txt]] 0.5
} -result {| Mn1_s | 2.500 | 0.0500 | + | 40 | 10.0 | 0.0500 |}

test limit-edges {the limit shift prints up to 1000 mV and past that as a bound} -body {
    list [selectivity::limit_text 0.002] [selectivity::limit_text -0.002] \
        [selectivity::limit_text 0.00199]
} -result {1000 1000 {> 1000}}

test table-missing {a missing table fails} -body {
    selectivity::read_table [case none.txt]
} -returnCodes error -match glob -result {cannot read table '*none.txt'}

test table-garbled {a value that is not a number fails} -body {
    selectivity::read_table [case garbled.txt]
} -returnCodes error -result {garbled.txt:2: not a number: '2.8x'}

test table-columns {a short line fails} -body {
    selectivity::read_table [case columns.txt]
} -returnCodes error -result {columns.txt:2: 3 columns, 4 wanted: 50 2.8 1.4028}

test table-empty {a table without rows fails} -body {
    selectivity::read_table [case empty.txt]
} -returnCodes error -match glob -result {table '*empty.txt' is empty}

test table-repeated {a repeated step fails} -body {
    selectivity::read_table [case repeated.txt]
} -returnCodes error -result {repeated.txt:3: step 50 mV is repeated}

test table-fraction {a step that is not a whole mV fails} -body {
    selectivity::read_table [case fraction.txt]
} -returnCodes error -result {fraction.txt:2: step 20.5 mV is not a whole mV}

test table-no-span {a table without the 50 mV step fails} -body {
    selectivity::per_mv [selectivity::read_table [case no_span.txt]]
} -returnCodes error -result {no 50 mV step in the table}

# largest effect
test largest-orders {the largest effect by size is named in both orders} -body {
    list [selectivity::largest {Mn1_s 0.094 Mp0_s -0.12 Mmo_p_s 0.06}] \
        [selectivity::largest {Mmo_p_s 0.06 Mp0_s -0.12 Mn1_s 0.094}] \
        [selectivity::largest {Mn1_r -0.05 Mn1_s 0.07}] \
        [selectivity::largest {Mn1_s 0.07 Mn1_r -0.05}]
} -result {Mp0_s Mp0_s Mn1_s Mn1_s}

test largest-none {no results fail} -body {
    selectivity::largest {}
} -returnCodes error -result {no results to compare}

# hand check
test hand-inside {width changes 1.49 times the shift's either way are met} -body {
    list [lindex [selectivity::hand_check -2.0 -2.98 3.0 0.5] 1] \
        [lindex [selectivity::hand_check -2.0 [expr {-2.0 / 1.49}] 3.0 0.5] 1]
} -result {{} {}}

test hand-past {width changes 1.51 times the shift's either way are missed} -body {
    list [lindex [selectivity::hand_check -2.0 -3.02 3.0 0.5] 1] \
        [lindex [selectivity::hand_check -2.0 [expr {-2.0 / 1.51}] 3.0 0.5] 1]
} -result {{{the width run gave 1.51 times the shift run's change, outside 1.5 times either way}} {{the width run gave 0.66 times the shift run's change, outside 1.5 times either way}}}

test hand-sign {a width change of the other sign is missed} -body {
    lindex [selectivity::hand_check -2.0 2.0 3.0 0.5] 1
} -result {{the width run moved the reading the other way}}

test hand-opposite {shifts up and down that move the reading the same way are missed} -body {
    lindex [selectivity::hand_check -2.0 -2.0 -3.0 0.5] 1
} -result {{the upward shift did not move the reading the other way}}

test hand-still {a shift that does not move the reading is missed} -body {
    lindex [selectivity::hand_check 0.0 -2.0 3.0 0.5] 1
} -result {{the downward shift did not move the reading} {the upward shift did not move the reading the other way}}

# the script on tables
test main-tables {the script prints the rows, the largest effect and the hand check} -body {
    lassign [run --tables $cases Mn0_s nominal falling Mmo_p_s] status output
    list $status [lrange [split $output \n] 3 end]
} -result {0 {{| Mn0_s | 50.000 | 1.0000 | + | 2 | 100.0 | 0.9500 |} {| nominal | 2.500 | 0.0500 | + | 40 | 5.0 | 0.0500 |} {| falling | -1.000 | -0.0200 | - | 100 | -2.0 | n/a |} {| Mmo_p_s | 3.000 | 0.0600 | + | 33 | 6.0 | 0.0500 |} {largest = Mmo_p_s} {hand check on Mmo_p_s: shift -50 mV -2.000 mV, W 1.2 um -2.800 mV (ratio 1.40), shift +50 mV +3.000 mV} {hand check met}}}

test main-miss {a hand check past its tolerance exits 1} -body {
    lassign [run --tables [file join $cases miss] Mmo_p_s] status output
    list $status [lindex [split $output \n] end]
} -result {1 {hand check missed: the width run gave 2.05 times the shift run's change, outside 1.5 times either way}}

test main-garbled {a garbled table exits 2 with the line} -body {
    run --tables $cases nominal garbled
} -result {2 {} {selectivity: error: garbled.txt:2: not a number: '2.8x'}}

test main-missing {a missing table exits 2} -body {
    lassign [run --tables $cases nominal none] status output errors
    list $status $output [string match {selectivity: error: cannot read table '*none.txt'} $errors]
} -result {2 {} 1}

test main-no-span {a table without the 50 mV step exits 2} -body {
    run --tables $cases no_span
} -result {2 {} {selectivity: error: no 50 mV step in the table}}

cleanupTests
