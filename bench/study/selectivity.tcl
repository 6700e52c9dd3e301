# Reading change per mV of a gate-series shift on single devices, at tt
# tclsh bench/study/selectivity.tcl ?--tables FOLDER? ?DEVICE ...?

source [file join [file dirname [file normalize [info script]]] variant.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] figures.tcl]

namespace eval selectivity {
    variable root $::variant::root
    variable folder [file join $root build study selectivity]
    variable tables [file join $folder tables]
    variable corner tt

    # Mn0_s is the aged device itself, so its row is the reference gain
    variable reference Mn0_s
    variable devices {Mn0_s Mp0_s Mp0_r Mn1_s Mn1_r Mmo_p_s}
    variable steps_mv {0 20 50}
    variable span_mv 50
    variable limit_mv 2.0

    # shift source, its gate net and parameter
    variable source_name Vsel
    variable gate_net sel_gate
    variable parameter sel_shift

    # Hand check on the driver PMOS, made stronger by a 50 mV shift down or
    # by a wider device. With S at V_TL (1.2 V), B at 1.8 V and D at 0.3 to
    # 0.9 V, the kit's 1/0.15 pfet (nf 2) carries 1.17 to 1.20 times its
    # current with the gate at -50 mV, and a 1.2/0.15 one about the same at
    # 0 V. Going narrower would need fingers below 0.42 um. The end of the
    # DRV_S edge is in triode, where 50 mV is worth less current, so we
    # allow 50% either way; a factor of 2 still shows.
    variable check_device Mmo_p_s
    variable check_width 1.2
    variable check_steps {0 -50 20 50}
    variable check_tolerance 0.5
}

proc selectivity::bad {message} {
    return -code error -errorcode {SELECTIVITY BAD_INPUT} $message
}

# Netlist text with a shift source in series with the gate of one FET. An
# NMOS gate sees its net minus the shift and a PMOS gate its net plus the
# shift, so either device gets weaker, as with a larger threshold.
proc selectivity::insert {text device} {
    variable source_name
    variable gate_net
    variable parameter
    set text [string map [list "\n+" " "] $text]
    set lines [split $text \n]
    if {[regexp -nocase "(^|\\s)${gate_net}(\\s|\$)" $text]} {
        bad "the netlist already has a net $gate_net"
    }

    set found {}
    set index 0
    set inside 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} {
            set inside 1
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {[string equal -nocase [lindex $fields 0] X$device]} {
            lappend found [list $index $inside $fields]
        }
        incr index
    }
    if {[llength $found] == 0} {
        bad "no device $device in the netlist"
    }
    if {[llength $found] > 1} {
        bad "device $device is in the netlist [llength $found] times"
    }

    lassign [lindex $found 0] index inside fields
    if {!$inside} {
        bad "device $device is not inside a subcircuit"
    }
    if {![regexp {^sky130_fd_pr__([np])fet_} [lindex $fields 5] -> kind]} {
        bad "$device is not a FET ([lindex $fields 5]); only a FET gate can be shifted"
    }
    set gate [lindex $fields 2]
    lset fields 2 $gate_net
    if {$kind eq "n"} {
        set shift "$source_name $gate $gate_net dc {$parameter}"
    } else {
        set shift "$source_name $gate_net $gate dc {$parameter}"
    }
    set lines [lreplace $lines $index $index [join $fields] $shift]
    return [join $lines \n]
}

# The study deck: the sweep testbench up to its control block, with the
# shift steps in place of the threshold steps. Mn0_s keeps dvth at 0.
proc selectivity::deck {sweep title steps} {
    variable parameter
    set lines [split $sweep \n]
    set start [lsearch -exact $lines .control]
    if {$start < 1} {
        bad "the sweep deck has no .control block"
    }
    set control [join [lrange $lines $start end] \n]
    if {![regexp -line {^tran \S+ \S+.*$} $control tran]} {
        bad "the sweep deck has no tran line"
    }
    if {![regexp -line {^meas tran out_s1 find v\(out_s\) at=(\S+)$} $control -> at]} {
        bad "the sweep deck has no first read of out_s"
    }
    if {![regexp -line {^\.param dvth=0(\s|$)} [join [lrange $lines 0 $start] \n]]} {
        bad "the sweep deck does not start at dvth=0"
    }
    if {[lindex $steps 0] != 0} {
        bad "the first step must be 0 mV"
    }

    set out [list "* $title"]
    lappend out {*}[lrange $lines 1 $start-1]
    lappend out ".param $parameter=0" ".control" "set num_threads=1" ""
    set first 1
    foreach step $steps {
        lappend out "* step $step mV" \
            "alterparam $parameter = [expr {$step / 1000.0}]" "reset" $tran \
            "meas tran out_s1 find v(out_s) at=$at" \
            "meas tran out_r1 find v(out_r) at=$at" \
            "let reading_mv = 1000 * (out_s1 - out_r1)"
        set redirect [expr {$first ? ">" : ">>"}]
        lappend out "echo $step \$&reading_mv \$&out_s1 \$&out_r1 $redirect selectivity.txt" \
            "echo reading_mv_[string map {- m} $step] = \$&reading_mv" ""
        set first 0
    }
    lappend out ".endc" "" ".end"
    return [join $out \n]\n
}

# A run table: step (mV) -> {reading_mv out_s out_r}
proc selectivity::read_table {path} {
    set name [file tail $path]
    set table {}
    foreach row [::figures::read_rows $path 4] {
        lassign $row number fields
        set values [lmap field $fields {::figures::number $field $name:$number}]
        set step [lindex $values 0]
        if {$step != round($step)} {
            bad "$name:$number: step $step mV is not a whole mV"
        }
        set step [expr {round($step)}]
        if {[dict exists $table $step]} {
            bad "$name:$number: step $step mV is repeated"
        }
        dict set table $step [lrange $values 1 end]
    }
    return $table
}

# Change of the reading (mV) from the zero step to a step
proc selectivity::change {table step} {
    foreach needed [list 0 $step] {
        if {![dict exists $table $needed]} {
            bad "no $needed mV step in the table"
        }
    }
    return [expr {[lindex [dict get $table $step] 0] - [lindex [dict get $table 0] 0]}]
}

proc selectivity::per_mv {table {step ""}} {
    variable span_mv
    if {$step eq ""} {
        set step $span_mv
    }
    return [expr {[change $table $step] / double($step)}]
}

# Shift (mV) that moves the reading by the zero-stress limit, or "none"
proc selectivity::limit_shift {per_mv} {
    variable limit_mv
    if {$per_mv == 0} {
        return none
    }
    return [expr {$limit_mv / abs($per_mv)}]
}

# Device whose shift moves the reading most, from device -> mV/mV
proc selectivity::largest {results} {
    if {![dict size $results]} {
        bad "no results to compare"
    }
    set best ""
    dict for {device value} $results {
        if {$best eq "" || abs($value) > abs([dict get $results $best])} {
            set best $device
        }
    }
    return $best
}

proc selectivity::sign {value} {
    expr {$value > 0 ? "+" : ($value < 0 ? "-" : "0")}
}

# Limit shift as printed; past a volt it is no longer a small-signal figure
proc selectivity::limit_text {per_mv} {
    set limit [limit_shift $per_mv]
    if {$limit eq "none"} {
        return none
    }
    if {$limit > 1000} {
        return "> 1000"
    }
    return [format %.0f $limit]
}

# Table row of one device: change at the span, mV/mV, sign, limit shift,
# share of the reference gain, and mV/mV over the first 20 mV if run
proc selectivity::row {device table reference_gain} {
    variable span_mv
    set gain [per_mv $table]
    set share n/a
    if {$reference_gain != 0} {
        set share [format %.1f [expr {100.0 * $gain / $reference_gain}]]
    }
    set small n/a
    if {[dict exists $table 20]} {
        set small [format %.4f [per_mv $table 20]]
    }
    set cells [list $device [format %.3f [change $table $span_mv]] \
        [format %.4f $gain] [sign $gain] [limit_text $gain] $share $small]
    return "| [join $cells { | }] |"
}

# The hand check: the width run must give the change of the downward
# shift within the tolerance either way, and the upward shift must move the
# reading the other way. Returns {ratio problems}.
proc selectivity::hand_check {down_change width_change up_change tolerance} {
    set problems {}
    set ratio 0.0
    if {$down_change == 0} {
        lappend problems "the downward shift did not move the reading"
    } else {
        set ratio [expr {double($width_change) / $down_change}]
        if {$ratio <= 0} {
            lappend problems "the width run moved the reading the other way"
        } elseif {$ratio > 1 + $tolerance || $ratio < 1 / (1 + $tolerance)} {
            lappend problems "the width run gave [format %.2f $ratio] times the\
                             shift run's change, outside [expr {1 + $tolerance}]\
                             times either way"
        }
    }
    if {$up_change * $down_change >= 0} {
        lappend problems "the upward shift did not move the reading the other way"
    }
    return [list $ratio $problems]
}

proc selectivity::write_text {path text} {
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
}

# One signoff run of a netlist and a step list, with its table copied
# into the tables folder
proc selectivity::simulate {name netlist steps} {
    variable root
    variable folder
    variable tables
    variable corner
    set here [file join $folder $name]
    file delete -force $here
    file mkdir $here $tables
    file delete -force [table_path $tables $name]
    write_text [file join $here hci_sensor.spice] $netlist\n
    set sweep [variant::read_text [file join $root build bench tb_sweep.spice]]
    write_text [file join $here selectivity.spice] \
        [deck $sweep "selectivity of $name" $steps]

    set relative build/study/selectivity/$name
    write_text [file join $here study.toml] [variant::config \
        $relative/hci_sensor.spice [list [list selectivity $relative/selectivity.spice]]]
    set command [list signoff sim $relative/study.toml selectivity \
        --schematic --corner $corner --out $relative/sim]
    cd $root
    set start [clock milliseconds]
    set status [catch {exec {*}$command 2>@1} output]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    regsub {\n?child process exited abnormally$} $output {} output
    write_text [file join $here sim.txt] $output\n
    puts "$name: [format %.1f $seconds] s"

    set run [file join $here sim spec selectivity $corner]
    if {[catch {variant::read_text [file join $run run.log]} log]} {
        bad "$name: no run log; signoff sim said:\n$output"
    }
    if {[regexp -line {^.*[Ee]rror.*$} $log line]} {
        bad "$name: ngspice failed: $line"
    }
    if {$status} {
        bad "$name: signoff sim failed:\n$output"
    }
    file copy [file join $run selectivity.txt] [table_path $tables $name]
    return $seconds
}

proc selectivity::table_path {folder name} {
    return [file join $folder $name.txt]
}

proc selectivity::main {arguments} {
    variable root
    variable tables
    variable devices
    variable reference
    variable steps_mv
    variable span_mv
    variable limit_mv
    variable check_device
    variable check_width
    variable check_steps
    variable check_tolerance
    variable corner

    set usage "usage: tclsh bench/study/selectivity.tcl ?--tables FOLDER? ?DEVICE ...?"
    try {
        set simulate 1
        if {[lindex $arguments 0] eq "--tables"} {
            if {[llength $arguments] < 2} {
                bad "--tables needs a folder\n$usage"
            }
            set simulate 0
            set tables [file normalize [lindex $arguments 1]]
            set arguments [lrange $arguments 2 end]
        }
        if {[llength $arguments]} {
            set devices $arguments
        }
        foreach device $devices {
            if {![regexp {^[A-Za-z0-9_]+$} $device]} {
                bad "bad device name '$device'\n$usage"
            }
        }

        # shift runs, then the width run of the hand check
        set width_case ${check_device}_width
        if {$simulate} {
            set source [variant::read_text [file join $root build spice hci_sensor.spice]]
            set total 0.0
            foreach device $devices {
                set steps [expr {$device eq $check_device ? $check_steps : $steps_mv}]
                set total [expr {$total + [simulate $device [insert $source $device] $steps]}]
            }
            if {$check_device in $devices} {
                set width [variant::netlist $source [list $check_device [list W $check_width]]]
                set total [expr {$total + [simulate $width_case $width {0}]}]
            }
            puts "run time [format %.0f $total] s, one run at a time"
        }
        set results {}
        foreach device $devices {
            dict set results $device [read_table [table_path $tables $device]]
        }
        if {$check_device in $devices} {
            set width_table [read_table [table_path $tables $width_case]]
        }
    } trap {SELECTIVITY BAD_INPUT} {message} {
        puts stderr "selectivity: error: $message"
        return 2
    } trap {VARIANT BAD_INPUT} {message} {
        puts stderr "selectivity: error: $message"
        return 2
    } trap {FIGURES BAD_INPUT} {message} {
        puts stderr "selectivity: error: $message"
        return 2
    }

    # figure table, printed only once every figure is made
    try {
        set reference_gain 0
        if {[dict exists $results $reference]} {
            set reference_gain [per_mv [dict get $results $reference]]
        }
        set lines [list \
            "selectivity at $corner, reading change over a $span_mv mV gate shift, zero-stress limit $limit_mv mV" \
            "| device | change at $span_mv mV (mV) | mV/mV | sign | shift to $limit_mv mV (mV) | share of $reference gain (%) | mV/mV at 20 mV |" \
            "|---|---|---|---|---|---|---|"]
        set gains {}
        dict for {device table} $results {
            lappend lines [row $device $table $reference_gain]
            if {$device ne $reference} {
                dict set gains $device [per_mv $table]
            }
        }
        if {[dict size $gains]} {
            lappend lines "largest = [largest $gains]"
        }

        set status 0
        if {[info exists width_table]} {
            set table [dict get $results $check_device]
            set up_change [change $table $span_mv]
            set down_change [change $table -$span_mv]
            set width_change [expr {[lindex [dict get $width_table 0] 0] \
                - [lindex [dict get $table 0] 0]}]
            lassign [hand_check $down_change $width_change $up_change \
                $check_tolerance] ratio problems
            lappend lines "hand check on $check_device: shift -$span_mv mV\
                [format %+.3f $down_change] mV, W $check_width um\
                [format %+.3f $width_change] mV (ratio [format %.2f $ratio]),\
                shift +$span_mv mV [format %+.3f $up_change] mV"
            foreach problem $problems {
                lappend lines "hand check missed: $problem"
                set status 1
            }
            if {!$status} {
                lappend lines "hand check met"
            }
        }
    } trap {SELECTIVITY BAD_INPUT} {message} {
        puts stderr "selectivity: error: $message"
        return 2
    }
    puts [join $lines \n]
    return $status
}

if {[info exists argv0] && [file tail $argv0] eq "selectivity.tcl"} {
    exit [selectivity::main $argv]
}
