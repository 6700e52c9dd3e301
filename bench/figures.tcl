# Figures of the HCI sensor benches, from the table each deck writes
# tclsh bench/figures.tcl sweep ?TABLE CASES?, or mismatch|supply ?TABLE?

namespace eval figures {
    # Lowest OUT voltage at which the integrator's output transistor still
    # gives 90% of its saturated current. It stays a guess until the
    # datasheet fixes it, so PW_CLIP_V can override it.
    variable clip_v 0.3

    variable benches {sweep mismatch supply}
    # supply table: mode, then its figure and the scale from A
    variable supply_modes {
        stress idd_stress_ua 1e6 sleep idd_sleep_na 1e9 park idd_park_na 1e9
        wake idd_wake_ua 1e6 measure idd_meas_ua 1e6 read idd_read_na 1e9
    }

    # sweep grid in mV, and the steps the figures need
    variable last_step 100
    variable fit_steps {0 10 20 30 40 50}

    # start states of the zero step, as bias start and output order
    variable biases {sleep measure}
    variable orders {s_low r_low}
    # The sweep table holds sleep s_low as its 0 mV step, and the cases
    # table holds the other three.
    variable case_states {{sleep r_low} {measure s_low} {measure r_low}}
}

# Raise a bad-input error (exit status 2 in main).
proc figures::bad {message} {
    return -code error -errorcode {FIGURES BAD_INPUT} $message
}

# A finite decimal number. Tcl's own parsing is avoided because it takes
# 0x10 and NaN, and reads 010 as octal.
proc figures::number {text where} {
    if {![regexp {^[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?$} $text]} {
        bad "$where: not a number: '$text'"
    }
    set value [scan $text %g]
    if {![string is double -strict $value] || abs($value) > 1e300} {
        bad "$where: number out of range: '$text'"
    }
    return $value
}

proc figures::clip_level {} {
    variable clip_v
    if {[info exists ::env(PW_CLIP_V)]} {
        set clip_v [number $::env(PW_CLIP_V) PW_CLIP_V]
        if {$clip_v < 0} {
            bad "PW_CLIP_V: a clip level below 0 V: $clip_v"
        }
    }
    return $clip_v
}

# The data lines of a table, as {line-number fields}, with comment and
# blank lines dropped.
proc figures::read_rows {path columns} {
    if {![file isfile $path] || [catch {open $path r} chan]} {
        bad "cannot read table '$path'"
    }
    try {
        set text [read $chan]
    } on error {message} {
        bad "cannot read table '$path': $message"
    } finally {
        close $chan
    }

    set name [file tail $path]
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            bad "$name:$number: [llength $fields] columns, $columns wanted: $line"
        }
        lappend rows [list $number $fields]
    }
    if {![llength $rows]} {
        bad "table '$path' is empty"
    }
    return $rows
}

# The step of a dvth value (V), in whole mV on the 10 mV grid.
proc figures::step_mv {dvth where} {
    variable last_step
    set mv [expr {1e3 * $dvth}]
    set step [expr {10 * round($mv / 10)}]

    # A value that prints as 0.05 or 5.000000e-02 is a few ulp off 50 mV,
    # so we allow 0.01 mV before calling it off the grid.
    if {abs($mv - $step) > 0.01} {
        bad "$where: dvth $dvth V is not on the 10 mV grid"
    }
    if {$step < 0 || $step > $last_step} {
        bad "$where: dvth $dvth V is outside 0 to $last_step mV"
    }
    return $step
}

# Read a sweep or mismatch table. Returns a dict: step (mV) ->
# {out_s1 out_r1 out_s2 out_r2} in V.
proc figures::read_steps {path} {
    set name [file tail $path]
    set steps {}
    set previous ""
    foreach row [read_rows $path 5] {
        lassign $row number fields
        set where "$name:$number"
        set values [lmap field $fields {number $field $where}]
        set step [step_mv [lindex $values 0] $where]
        if {$previous ne ""} {
            if {$step == $previous} {
                bad "$where: step $step mV is repeated"
            }
            if {$step < $previous} {
                bad "$where: step $step mV comes after $previous mV;\
                     steps must be in ascending order"
            }
        }
        dict set steps $step [lrange $values 1 end]
        set previous $step
    }
    return $steps
}

# Read the cases table of the zero step. Returns a dict: start state
# ("bias order") -> {out_s1 out_r1 out_s2 out_r2} in V.
proc figures::read_cases {path} {
    variable biases
    variable orders
    variable case_states
    set name [file tail $path]
    set cases {}
    foreach row [read_rows $path 6] {
        lassign $row number fields
        set where "$name:$number"
        lassign $fields bias order
        if {$bias ni $biases} {
            bad "$where: unknown bias start '$bias'; the bias starts are\
                 [join $biases {, }]"
        }
        if {$order ni $orders} {
            bad "$where: unknown output order '$order'; the orders are\
                 [join $orders {, }]"
        }
        set state [list $bias $order]
        if {$state ni $case_states} {
            bad "$where: start state $state is the 0 mV step of the sweep\
                 table, not a case"
        }
        if {[dict exists $cases $state]} {
            bad "$where: start state $state is given twice"
        }
        dict set cases $state [lmap field [lrange $fields 2 end] {number $field $where}]
    }
    foreach state $case_states {
        if {![dict exists $cases $state]} {
            bad "table '$path' is short: no start state $state"
        }
    }
    return $cases
}

# The reading OUT_S - OUT_R in mV, at the first read (1) or the second (2).
proc figures::reading {steps step read} {
    lassign [dict get $steps $step] s1 r1 s2 r2
    if {$read == 1} {
        return [expr {1e3 * ($s1 - $r1)}]
    }
    return [expr {1e3 * ($s2 - $r2)}]
}

# A figure line, rounded so that a tiny negative value does not print as -0
proc figures::figure {name value {digits 4}} {
    set text [format %.${digits}f $value]
    if {[regexp {^-0\.?0*$} $text]} {
        set text [string range $text 1 end]
    }
    return "$name = $text"
}

proc figures::gain {steps} {
    return [expr {([reading $steps 50 1] - [reading $steps 0 1]) / 50.0}]
}

# The largest change of the first reading over pairs {from to} of keys
proc figures::largest_change {steps pairs} {
    set largest 0.0
    foreach pair $pairs {
        lassign $pair from to
        set change [expr {abs([reading $steps $to 1] - [reading $steps $from 1])}]
        if {$change > $largest} {
            set largest $change
        }
    }
    return $largest
}

proc figures::read_droop {steps} {
    set droop 0.0
    dict for {step outputs} $steps {
        set change [expr {abs([reading $steps $step 2] - [reading $steps $step 1])}]
        if {$change > $droop} {
            set droop $change
        }
    }
    return $droop
}

# Returns {percent note}.
proc figures::nonlinearity {steps} {
    variable fit_steps
    set start [reading $steps 0 1]
    set span [expr {[reading $steps 50 1] - $start}]
    if {$span <= 0} {
        return [list 100 [format "note: the span of the reading from 0 to\
            50 mV is %.4f mV, not positive, so nonlinearity_pct is 100" $span]]
    }
    set worst 0.0
    foreach step $fit_steps {
        set line [expr {$start + $span * $step / 50.0}]
        set distance [expr {abs([reading $steps $step 1] - $line)}]
        if {$distance > $worst} {
            set worst $distance
        }
    }
    return [list [expr {100.0 * $worst / $span}] ""]
}

# Returns {range-mV note}. The clip level is judged at the first read only,
# where the reading itself is taken.
proc figures::range {steps clip} {
    variable last_step
    foreach step [lsort -integer [dict keys $steps]] {
        lassign [dict get $steps $step] out_s out_r
        set why ""
        if {$out_s <= $clip} {
            set why "OUT_S is at or below the clip level at $step mV"
        } elseif {$out_r <= $clip} {
            set why "OUT_R is at or below the clip level at $step mV"
        } elseif {$step > 0 && [reading $steps $step 1] <= [reading $steps $previous 1]} {
            set why "the reading does not rise from $previous to $step mV"
        }
        if {$why eq ""} {
            set previous $step
            continue
        }
        if {$step == 0 || $previous == 0} {
            return [list 0 "note: range_mv is 0 because $why"]
        }
        return [list $previous "note: range_mv stops at $previous mV because $why"]
    }
    if {$previous < $last_step} {
        return [list $previous "note: range_mv stops at $previous mV because\
            the sweep ends there"]
    }
    return [list $previous ""]
}

proc figures::sweep_figures {path cases_path} {
    variable biases
    variable orders
    variable case_states
    set clip [clip_level]
    set steps [read_steps $path]

    # every step from 0 mV to the last one written, and at least to 50 mV
    set end [lindex [lsort -integer [dict keys $steps]] end]
    if {$end < 50} {
        set end 50
    }
    for {set step 0} {$step <= $end} {incr step 10} {
        if {![dict exists $steps $step]} {
            bad "table '$path' is short: no step at $step mV"
        }
    }
    set cases [read_cases $cases_path]
    set starts [dict merge [dict create {sleep s_low} [dict get $steps 0]] $cases]

    set lines [list "note: clip level $clip V, checked at the first read only"]
    lappend lines [figure gain_mv_per_mv [gain $steps]]
    lassign [nonlinearity $steps] percent note
    lappend lines [figure nonlinearity_pct $percent]
    if {$note ne ""} {
        lappend lines $note
    }
    lassign [range $steps $clip] range note
    lappend lines [figure range_mv $range 0]
    if {$note ne ""} {
        lappend lines $note
    }
    lappend lines [figure zero_offset_mv [reading $steps 0 1]]
    lappend lines [figure read_droop_mv [read_droop [dict merge $steps $cases]]]

    # zero step from the other start states
    foreach state $case_states {
        lappend lines "note: zero step from start state $state"
        lappend lines [figure zero_offset_mv [reading $starts $state 1]]
    }
    set pairs [lmap bias $biases {list "$bias s_low" "$bias r_low"}]
    lappend lines [figure order_change_mv [largest_change $starts $pairs]]
    set pairs [lmap order $orders {list "sleep $order" "measure $order"}]
    lappend lines [figure start_change_mv [largest_change $starts $pairs]]
    return $lines
}

proc figures::mismatch_figures {path} {
    set steps [read_steps $path]
    foreach step [dict keys $steps] {
        if {$step ni {0 50}} {
            bad "table '$path' has a step at $step mV; a mismatch table\
                 holds 0 and 50 mV only"
        }
    }
    foreach step {0 50} {
        if {![dict exists $steps $step]} {
            bad "table '$path' is short: no step at $step mV"
        }
    }
    return [list \
        [figure gain_mv_per_mv [gain $steps]] \
        [figure zero_offset_mv [reading $steps 0 1]] \
        [figure read_droop_mv [read_droop $steps]] \
        [figure ref_change_mv [ref_change $steps]]]
}

# The shift acts on the stressed branch only, so OUT_R must come out the same
# at both steps. A sample whose devices were drawn again between the steps
# moves OUT_R by its own mismatch spread.
proc figures::ref_change {steps} {
    set first [lindex [dict get $steps 0] 1]
    set second [lindex [dict get $steps 50] 1]
    return [expr {1e3 * abs($second - $first)}]
}

proc figures::supply_figures {path} {
    variable supply_modes
    set name [file tail $path]
    set modes [lmap {mode figure scale} $supply_modes {set mode}]
    set currents {}
    foreach row [read_rows $path 2] {
        lassign $row number fields
        lassign $fields mode text
        if {$mode ni $modes} {
            bad "$name:$number: unknown mode '$mode'; the modes are\
                 [join $modes {, }]"
        }
        if {[dict exists $currents $mode]} {
            bad "$name:$number: $mode is given twice"
        }
        dict set currents $mode [number $text "$name:$number"]
    }
    set lines {}
    foreach {mode figure scale} $supply_modes {
        if {![dict exists $currents $mode]} {
            bad "table '$path' is short: no $mode"
        }
        lappend lines [figure $figure [expr {$scale * [dict get $currents $mode]}]]
    }
    return $lines
}

# Print the figures of one bench; returns the exit status.
proc figures::main {arguments} {
    variable benches
    set usage "usage: tclsh bench/figures.tcl sweep ?TABLE CASES?
       tclsh bench/figures.tcl mismatch|supply ?TABLE?"
    try {
        if {[llength $arguments] < 1 || [llength $arguments] > 3} {
            bad "wrong number of arguments\n$usage"
        }
        set bench [lindex $arguments 0]
        if {$bench ni $benches} {
            bad "unknown bench '$bench'\n$usage"
        }

        # tables given, or those of the run folder
        set paths [lrange $arguments 1 end]
        set names [list $bench.txt]
        if {$bench eq "sweep"} {
            lappend names cases.txt
        }
        if {[llength $paths] ni [list 0 [llength $names]]} {
            bad "wrong number of arguments\n$usage"
        }
        if {![llength $paths]} {
            if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
                bad "no TABLE given and SIGNOFF_DIR is not set\n$usage"
            }
            set paths [lmap name $names {file join $::env(SIGNOFF_DIR) $name}]
        }
        set lines [${bench}_figures {*}$paths]
    } trap {FIGURES BAD_INPUT} {message} {
        puts stderr "figures: error: $message"
        return 2
    } on error {message options} {
        puts stderr "figures: internal error: [dict get $options -errorinfo]"
        return 3
    }
    puts [join $lines \n]
    return 0
}

if {[info exists argv0] && [file tail $argv0] eq "figures.tcl"} {
    exit [figures::main $argv]
}
