# Tests of bench/figures.tcl. The step and cases tables are in
# tests/cases/figures/, each with its expected figures worked by hand in its
# header comment.

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] bench figures.tcl]
set cases [file join $here cases figures]

proc case {name} {
    global cases
    return [file join $cases $name.txt]
}

# The table arguments of one bench, where a sweep table goes with a cases table
proc tables {bench name {starts cases_nominal}} {
    if {$bench eq "sweep"} {
        return [list [case $name] [case $starts]]
    }
    return [list [case $name]]
}

# Run the figure code as a subprocess, with the environment in settings
# and no other PW_CLIP_V or SIGNOFF_DIR. Returns {exit-status stdout stderr}.
proc run_with {settings args} {
    global script
    set saved {}
    foreach name {PW_CLIP_V SIGNOFF_DIR} {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
            unset ::env($name)
        }
    }
    dict for {name value} $settings {
        set ::env($name) $value
    }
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
            # exec adds this line of its own after a non-zero exit
            regsub {\n?child process exited abnormally$} $output {} output
        }
    } finally {
        foreach name {PW_CLIP_V SIGNOFF_DIR} {
            unset -nocomplain ::env($name)
        }
        dict for {name value} $saved {
            set ::env($name) $value
        }
        set chan [open $errors r]
        set stderr [string trimright [read $chan] \n]
        close $chan
        file delete $errors
    }
    return [list $status $output $stderr]
}

proc run {args} {
    return [run_with {} {*}$args]
}

# The figures of a run that must succeed, as a dict of name -> printed value.
# A name printed again keeps its first value, so zero_offset_mv is that of
# the sweep table and the start states are checked on the whole output.
proc figures {output} {
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]
                && ![dict exists $values $name]} {
            dict set values $name $value
        }
    }
    return $values
}

# The notes of a run, but for those naming the start state of a case
proc notes {output} {
    return [lsearch -all -inline -not [lsearch -all -inline [split $output \n] note:*] \
        "note: zero step from start state *"]
}

# Figures of one table, failing unless the run ended cleanly
proc case_figures {bench name {starts cases_nominal} {settings {}}} {
    lassign [run_with $settings $bench {*}[tables $bench $name $starts]] status output stderr
    if {$status != 0 || $stderr ne ""} {
        error "exit status $status: $stderr"
    }
    return [figures $output]
}

# A refused table: {exit-status stdout-is-empty stderr-matches-pattern}
proc refused {pattern args} {
    lassign [run {*}$args] status output stderr
    list $status [expr {$output eq ""}] \
        [string match "figures: error: $pattern" $stderr]
}

# --- gain ------------------------------------------------------------------

test figures-1.1 {a gain just below 0.5 mV/mV} -body {
    case_figures sweep gain_below
} -result {gain_mv_per_mv 0.4980 nonlinearity_pct 0.0000 range_mv 100 zero_offset_mv 0.5000 read_droop_mv 0.0000 order_change_mv 0.1000 start_change_mv 0.1000}

test figures-1.2 {a gain just above 0.5 mV/mV, with a negative zero offset} -body {
    case_figures sweep gain_above
} -result {gain_mv_per_mv 0.5020 nonlinearity_pct 0.0000 range_mv 100 zero_offset_mv -0.3000 read_droop_mv 0.0000 order_change_mv 0.7000 start_change_mv 0.7000}

test figures-1.3 {a bending reading, every figure} -body {
    case_figures sweep nominal
} -result {gain_mv_per_mv 0.5380 nonlinearity_pct 2.0818 range_mv 100 zero_offset_mv 0.4000 read_droop_mv 0.0200 order_change_mv 0.0000 start_change_mv 0.0000}

test figures-1.4 {every line is a figure with a plain number or a note} -body {
    set bad {}
    foreach {bench name} {sweep nominal sweep flat sweep falling sweep clipped
            sweep range_70 sweep ends_at_50 mismatch mismatch supply supply} {
        lassign [run $bench {*}[tables $bench $name]] status output
        if {$status != 0 || ![dict size [figures $output]]} {
            lappend bad "$name: exit status $status"
        }
        foreach line [split $output \n] {
            if {[string match note:* $line]} {
                continue
            }
            if {![regexp {^\w+ = (\S+)$} $line -> value]
                    || ![string is double -strict $value]} {
                lappend bad "$name: $line"
            }
        }
    }
    set bad
} -result {}

# --- nonlinearity ------------------------------------------------------------

test figures-2.1 {a nonlinearity just past 10%} -body {
    dict get [case_figures sweep nonlin_over] nonlinearity_pct
} -result 10.0400

test figures-2.2 {a nonlinearity just inside 10%, the peak below the line} -body {
    dict get [case_figures sweep nonlin_inside] nonlinearity_pct
} -result 9.9600

test figures-2.3 {the distance peak placed first, steps past 50 mV left out} -body {
    dict get [case_figures sweep peak_first] nonlinearity_pct
} -result 8.0000

test figures-2.4 {the distance peak placed last} -body {
    dict get [case_figures sweep peak_last] nonlinearity_pct
} -result 8.0000

# --- range -------------------------------------------------------------------

test figures-3.1 {a range that stops at 70 mV on a fall, with a note} -body {
    lassign [run sweep {*}[tables sweep range_70]] status output
    list $status [dict get [figures $output] range_mv] [notes $output]
} -result {0 70 {{note: clip level 0.3 V, checked at the first read only} {note: range_mv stops at 70 mV because the reading does not rise from 70 to 80 mV}}}

test figures-3.2 {a range that reaches 100 mV, with only the clip note} -body {
    lassign [run sweep {*}[tables sweep nominal]] status output
    list $status [dict get [figures $output] range_mv] [notes $output]
} -result {0 100 {{note: clip level 0.3 V, checked at the first read only}}}

test figures-3.3 {an output at the clip level ends the range} -body {
    lassign [run sweep {*}[tables sweep range_clip]] status output
    list [dict get [figures $output] range_mv] [lindex [notes $output] end]
} -result {80 {note: range_mv stops at 80 mV because OUT_R is at or below the clip level at 90 mV}}

test figures-3.4 {PW_CLIP_V sets the clip level} -body {
    lassign [run_with {PW_CLIP_V 0.25} sweep {*}[tables sweep range_clip]] status output
    list $status [dict get [figures $output] range_mv] [notes $output]
} -result {0 100 {{note: clip level 0.25 V, checked at the first read only}}}

test figures-3.5 {a table clipped from 0 mV has range 0, and every other figure} -body {
    lassign [run sweep {*}[tables sweep clipped]] status output stderr
    list $status $stderr [figures $output] [lindex [notes $output] end]
} -result {0 {} {gain_mv_per_mv 0.5000 nonlinearity_pct 0.0000 range_mv 0 zero_offset_mv -800.0000 read_droop_mv 0.0000 order_change_mv 800.4000 start_change_mv 800.4000} {note: range_mv is 0 because OUT_S is at or below the clip level at 0 mV}}

test figures-3.6 {a table that ends at 50 mV bounds the range there} -body {
    lassign [run sweep {*}[tables sweep ends_at_50]] status output
    list $status [dict get [figures $output] range_mv] [lindex [notes $output] end]
} -result {0 50 {note: range_mv stops at 50 mV because the sweep ends there}}

test figures-3.7 {a PW_CLIP_V that is not a number, or below 0 V, is refused} -body {
    set result {}
    foreach clip {abc 0.3V {} -0.1 NaN} {
        lassign [run_with [list PW_CLIP_V $clip] sweep {*}[tables sweep nominal]] status output
        lappend result $status
    }
    set result
} -result {2 2 2 2 2}

# --- flat and falling tables -------------------------------------------------

test figures-4.1 {a flat table: nonlinearity 100 with a note, gain 0, range 0} -body {
    lassign [run sweep {*}[tables sweep flat]] status output stderr
    list $status $stderr [figures $output] [lrange [notes $output] 1 end]
} -result {0 {} {gain_mv_per_mv 0.0000 nonlinearity_pct 100.0000 range_mv 0 zero_offset_mv 0.0000 read_droop_mv 0.0000 order_change_mv 0.4000 start_change_mv 0.4000} {{note: the span of the reading from 0 to 50 mV is 0.0000 mV, not positive, so nonlinearity_pct is 100} {note: range_mv is 0 because the reading does not rise from 0 to 10 mV}}}

test figures-4.2 {a falling table: negative gain, nonlinearity 100 with a note, range 0} -body {
    lassign [run sweep {*}[tables sweep falling]] status output stderr
    list $status $stderr [figures $output] [lrange [notes $output] 1 end]
} -result {0 {} {gain_mv_per_mv -0.4000 nonlinearity_pct 100.0000 range_mv 0 zero_offset_mv 0.0000 read_droop_mv 0.0000 order_change_mv 0.4000 start_change_mv 0.4000} {{note: the span of the reading from 0 to 50 mV is -20.0000 mV, not positive, so nonlinearity_pct is 100} {note: range_mv is 0 because the reading does not rise from 0 to 10 mV}}}

# --- read droop --------------------------------------------------------------

test figures-5.1 {read droop with the larger change in the first step} -body {
    dict get [case_figures sweep droop_first] read_droop_mv
} -result 0.3000

test figures-5.2 {read droop with the larger change in the last step} -body {
    dict get [case_figures sweep droop_last] read_droop_mv
} -result 0.3000

test figures-5.3 {read droop does not touch the first-read figures} -body {
    list [case_figures sweep droop_first] [case_figures sweep droop_last]
} -result {{gain_mv_per_mv 0.5000 nonlinearity_pct 0.0000 range_mv 100 zero_offset_mv 0.0000 read_droop_mv 0.3000 order_change_mv 0.4000 start_change_mv 0.4000} {gain_mv_per_mv 0.5000 nonlinearity_pct 0.0000 range_mv 100 zero_offset_mv 0.0000 read_droop_mv 0.3000 order_change_mv 0.4000 start_change_mv 0.4000}}

# --- reading the table -------------------------------------------------------

test figures-6.1 {e-notation and dvth within 0.01 mV of the grid read as nominal} -body {
    expr {[run sweep {*}[tables sweep nominal_enote]] eq [run sweep {*}[tables sweep nominal]]}
} -result 1

test figures-6.2 {with no TABLE the tables are SIGNOFF_DIR/sweep.txt and cases.txt} -setup {
    set dir [makeDirectory figures_run]
    file copy -force [case nominal] [file join $dir sweep.txt]
    file copy -force [case cases_nominal] [file join $dir cases.txt]
} -body {
    expr {[run_with [list SIGNOFF_DIR $dir] sweep] eq [run sweep {*}[tables sweep nominal]]}
} -cleanup {
    removeDirectory figures_run
} -result 1

test figures-6.3 {tables given are read even with SIGNOFF_DIR set} -setup {
    set dir [makeDirectory figures_empty_run]
} -body {
    expr {[run_with [list SIGNOFF_DIR $dir] sweep {*}[tables sweep nominal]] eq [run sweep {*}[tables sweep nominal]]}
} -cleanup {
    removeDirectory figures_empty_run
} -result 1

test figures-6.4 {CRLF line ends are read as well} -setup {
    set in [open [case nominal] r]
    set text [read $in]
    close $in
    set chan [file tempfile crlf .txt]
    fconfigure $chan -translation crlf
    puts -nonewline $chan $text
    close $chan
} -body {
    expr {[run sweep $crlf [case cases_nominal]] eq [run sweep {*}[tables sweep nominal]]}
} -cleanup {
    file delete $crlf
} -result 1

# --- refused tables: exit 2, never a figure ----------------------------------

test figures-7.1 {a missing table} -body {
    refused "cannot read table*no_such_table.txt*" sweep {*}[tables sweep no_such_table]
} -result {2 1 1}

test figures-7.2 {a short table, 40 mV absent} -body {
    refused "*is short: no step at 40 mV" sweep {*}[tables sweep short]
} -result {2 1 1}

test figures-7.3 {a gap above 50 mV, 60 mV absent} -body {
    refused "*is short: no step at 60 mV" sweep {*}[tables sweep gap]
} -result {2 1 1}

test figures-7.4 {a garbled number} -body {
    refused "garbled_value.txt:4: not a number: '1.11000x'" sweep {*}[tables sweep garbled_value]
} -result {2 1 1}

test figures-7.5 {nan is not a number} -body {
    refused "garbled_nan.txt:7: not a number: 'nan'" sweep {*}[tables sweep garbled_nan]
} -result {2 1 1}

test figures-7.6 {a line with a wrong column count} -body {
    refused "garbled_columns.txt:5: 4 columns, 5 wanted*" sweep {*}[tables sweep garbled_columns]
} -result {2 1 1}

test figures-7.7 {an unsorted table} -body {
    refused "unsorted.txt:4: step 10 mV comes after 20 mV*" sweep {*}[tables sweep unsorted]
} -result {2 1 1}

test figures-7.8 {a repeated step} -body {
    refused "repeated.txt:6: step 30 mV is repeated" sweep {*}[tables sweep repeated]
} -result {2 1 1}

test figures-7.9 {a step 0.02 mV off the grid} -body {
    refused "off_grid.txt:7: dvth 0.05002 V is not on the 10 mV grid" sweep {*}[tables sweep off_grid]
} -result {2 1 1}

test figures-7.10 {a step past 100 mV} -body {
    refused "past_100.txt:13: dvth 0.11 V is outside 0 to 100 mV" sweep {*}[tables sweep past_100]
} -result {2 1 1}

test figures-7.11 {a table of comments only is empty} -body {
    refused "*is empty" sweep {*}[tables sweep empty]
} -result {2 1 1}

test figures-7.12 {a file of no bytes is empty} -setup {
    close [file tempfile nothing .txt]
} -body {
    refused "*is empty" sweep $nothing [case cases_nominal]
} -cleanup {
    file delete $nothing
} -result {2 1 1}

test figures-7.13 {a directory is not a table} -body {
    refused "cannot read table*" sweep $cases [case cases_nominal]
} -result {2 1 1}

test figures-7.14 {no TABLE and no SIGNOFF_DIR} -body {
    refused "no TABLE given and SIGNOFF_DIR is not set*" sweep
} -result {2 1 1}

test figures-7.15 {SIGNOFF_DIR without the bench's table} -setup {
    set dir [makeDirectory figures_no_table]
} -body {
    lassign [run_with [list SIGNOFF_DIR $dir] mismatch] status output stderr
    list $status $output [string match "figures: error: cannot read table*mismatch.txt*" $stderr]
} -cleanup {
    removeDirectory figures_no_table
} -result {2 {} 1}

test figures-7.16 {SIGNOFF_DIR with sweep.txt but no cases.txt} -setup {
    set dir [makeDirectory figures_no_cases]
    file copy -force [case nominal] [file join $dir sweep.txt]
} -body {
    lassign [run_with [list SIGNOFF_DIR $dir] sweep] status output stderr
    list $status $output [string match "figures: error: cannot read table*cases.txt*" $stderr]
} -cleanup {
    removeDirectory figures_no_cases
} -result {2 {} 1}

# --- mismatch ----------------------------------------------------------------

test figures-8.1 {a mismatch sample gives gain, zero offset, droop and the reference change} -body {
    run mismatch [case mismatch]
} -result {0 {gain_mv_per_mv = 0.5300
zero_offset_mv = 1.2000
read_droop_mv = 0.0800
ref_change_mv = 0.0000} {}}

test figures-8.2 {a mismatch sample with no reading gives gain 0} -body {
    case_figures mismatch mismatch_flat
} -result {gain_mv_per_mv 0.0000 zero_offset_mv 0.0000 read_droop_mv 0.0000 ref_change_mv 0.0000}

# OUT_R moving up or down between the steps gives the same change
test figures-8.6 {the reference change of OUT_R, in both directions} -body {
    list [dict get [case_figures mismatch mismatch_ref_up] ref_change_mv] \
        [dict get [case_figures mismatch mismatch_ref_down] ref_change_mv]
} -result {0.3500 0.3500}

test figures-8.3 {a mismatch table without 50 mV is short} -body {
    refused "*is short: no step at 50 mV" mismatch [case mismatch_short]
} -result {2 1 1}

test figures-8.4 {a mismatch table with a step at 10 mV is refused} -body {
    refused "*has a step at 10 mV*" mismatch [case mismatch_extra]
} -result {2 1 1}

test figures-8.5 {a sweep table is not a mismatch table} -body {
    lindex [run mismatch [case nominal]] 0
} -result 2

# --- supply ------------------------------------------------------------------

test figures-9.1 {supply currents of every mode in uA and nA} -body {
    run supply [case supply]
} -result {0 {idd_stress_ua = 12.5000
idd_sleep_na = 3.8500
idd_park_na = 7.2000
idd_wake_ua = 21.0400
idd_meas_ua = 42.7310
idd_read_na = 15.1000} {}}

test figures-9.2 {the conversion agrees with the hand value} -body {
    set values [case_figures supply supply]
    list [expr {abs([dict get $values idd_meas_ua] - 4.2731e-05 * 1e6) < 1e-4}] \
        [expr {abs([dict get $values idd_sleep_na] - 3.85e-09 * 1e9) < 1e-4}]
} -result {1 1}

test figures-9.3 {a missing mode} -body {
    refused "*is short: no read" supply [case supply_short]
} -result {2 1 1}

test figures-9.4 {an unknown mode} -body {
    refused "supply_unknown.txt:4: unknown mode 'standby'*" supply [case supply_unknown]
} -result {2 1 1}

test figures-9.5 {a mode given twice} -body {
    refused "supply_repeated.txt:7: measure is given twice" supply [case supply_repeated]
} -result {2 1 1}

test figures-9.7 {the modes in another order give the same figures} -body {
    expr {[case_figures supply supply_order] eq [case_figures supply supply]}
} -result 1

test figures-9.8 {a current that is not a number} -body {
    refused "supply_garbled.txt:5: not a number: '21uA'" supply [case supply_garbled]
} -result {2 1 1}

test figures-9.6 {a sweep table is not a supply table} -body {
    lindex [run supply [case nominal]] 0
} -result 2

# --- command line ------------------------------------------------------------

test figures-10.1 {an unknown bench} -body {
    refused "unknown bench 'sweeps'*" sweeps [case nominal]
} -result {2 1 1}

test figures-10.2 {no arguments, or too many} -body {
    list [refused "wrong number of arguments*"] \
        [refused "wrong number of arguments*" sweep {*}[tables sweep nominal] extra]
} -result {{2 1 1} {2 1 1}}

test figures-10.3 {mismatch and supply take one table only} -body {
    list [refused "wrong number of arguments*" mismatch [case mismatch] [case cases_nominal]] \
        [refused "wrong number of arguments*" supply [case supply] [case cases_nominal]]
} -result {{2 1 1} {2 1 1}}

# --- start states of the zero step -------------------------------------------

test figures-11.1 {three start states worked by hand, listed out of order} -body {
    run sweep {*}[tables sweep nominal cases_example]
} -result {0 {note: clip level 0.3 V, checked at the first read only
gain_mv_per_mv = 0.5380
nonlinearity_pct = 2.0818
range_mv = 100
zero_offset_mv = 0.4000
read_droop_mv = 0.0200
note: zero step from start state sleep r_low
zero_offset_mv = 0.1000
note: zero step from start state measure s_low
zero_offset_mv = 0.9000
note: zero step from start state measure r_low
zero_offset_mv = 0.7000
order_change_mv = 0.3000
start_change_mv = 0.6000} {}}

test figures-11.2 {order change, larger at the sleep start, then at the measure start} -body {
    list [dict get [case_figures sweep nominal cases_example] order_change_mv] \
        [dict get [case_figures sweep nominal cases_swapped] order_change_mv]
} -result {0.3000 0.3500}

test figures-11.3 {start change, larger with r_low, then with s_low} -body {
    list [dict get [case_figures sweep nominal cases_example] start_change_mv] \
        [dict get [case_figures sweep nominal cases_swapped] start_change_mv]
} -result {0.6000 0.8000}

test figures-11.4 {read droop taken from a case, above every sweep step} -body {
    case_figures sweep nominal cases_droop
} -result {gain_mv_per_mv 0.5380 nonlinearity_pct 2.0818 range_mv 100 zero_offset_mv 0.4000 read_droop_mv 0.0500 order_change_mv 0.0000 start_change_mv 0.0000}

test figures-11.5 {the sweep zero offset comes first, then one for each case} -body {
    lassign [run sweep {*}[tables sweep gain_below]] status output
    lsearch -all -inline [split $output \n] zero_offset_mv*
} -result {{zero_offset_mv = 0.5000} {zero_offset_mv = 0.4000} {zero_offset_mv = 0.4000} {zero_offset_mv = 0.4000}}

# --- refused cases tables: exit 2, never a figure ----------------------------

test figures-12.1 {a missing cases table} -body {
    refused "cannot read table*no_such_cases.txt*" sweep {*}[tables sweep nominal no_such_cases]
} -result {2 1 1}

test figures-12.2 {a cases line with a wrong field count} -body {
    refused "cases_columns.txt:3: 5 columns, 6 wanted*" sweep {*}[tables sweep nominal cases_columns]
} -result {2 1 1}

test figures-12.3 {a garbled number in a case} -body {
    refused "cases_value.txt:4: not a number: '0.9x'" sweep {*}[tables sweep nominal cases_value]
} -result {2 1 1}

test figures-12.4 {an unknown bias start} -body {
    refused "cases_bias.txt:3: unknown bias start 'wake'*" sweep {*}[tables sweep nominal cases_bias]
} -result {2 1 1}

test figures-12.5 {an unknown output order} -body {
    refused "cases_order.txt:4: unknown output order 's_high'*" sweep {*}[tables sweep nominal cases_order]
} -result {2 1 1}

test figures-12.6 {a repeated start state} -body {
    refused "cases_repeated.txt:5: start state measure s_low is given twice" \
        sweep {*}[tables sweep nominal cases_repeated]
} -result {2 1 1}

test figures-12.7 {a missing start state} -body {
    refused "*is short: no start state measure r_low" sweep {*}[tables sweep nominal cases_short]
} -result {2 1 1}

test figures-12.8 {sleep s_low belongs to the sweep table} -body {
    refused "cases_sleep_s_low.txt:3: start state sleep s_low is the 0 mV step*" \
        sweep {*}[tables sweep nominal cases_sleep_s_low]
} -result {2 1 1}

test figures-12.9 {a cases table of comments only is empty} -body {
    refused "*cases_empty.txt' is empty" sweep {*}[tables sweep nominal cases_empty]
} -result {2 1 1}

test figures-12.10 {a sweep table given without its cases table} -body {
    refused "wrong number of arguments*" sweep [case nominal]
} -result {2 1 1}

cleanupTests
