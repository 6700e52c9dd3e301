# Sweep of the hci_sensor schematic at the crossings of the specification's ranges, outside CI
# tclsh bench/study/crossing.tcl run ?JOBS? ?PATTERNS? ?NETLIST? | table ?PATTERNS? ?NETLIST?
# NETLIST, by default build/spice/hci_sensor.spice, is the hci_sensor netlist
# to sweep, such as one with parts taken from their extraction; any other
# netlist writes to a folder of its own, named after the netlist's folder

source [file join [file dirname [file normalize [info script]]] variant.tcl]
source [file join $variant::root bench figures.tcl]

namespace eval crossing {
    variable root $::variant::root
    variable folder [file join $root build study crossing]
    variable schematic build/spice/hci_sensor.spice

    # grid of the crossings at 1.8 V
    variable processes {tt ss ff sf fs}
    variable temperatures {-40 27 125}
    variable passives {low high}

    # low-supply cases, each with passives low and high
    variable low_supply {{ff 125} {ss -40} {sf -40}}
    variable low_vdd 1.62

    # the sign-off corners, run again with fast input edges
    variable edge_corners {tt ss_cold ff_hot sf_cold fs_hot}
    variable fast_edge_ps 40

    # rows judged in every case, as figure, least, greatest
    variable rows {
        gain_mv_per_mv 0.5 {}
        nonlinearity_pct {} 10
        range_mv 80 {}
        zero_offset_mv -2 2
        order_change_mv {} 0.2
        start_change_mv {} 0.2
        read_droop_mv {} 0.2
    }

    # gain the schematic must keep for the layout: at the sign-off
    # corners, and at every other case at 1.8 V
    variable room_signoff 0.6
    variable room_crossing 0.55

    variable columns {
        gain_mv_per_mv nonlinearity_pct range_mv zero_offset_mv
        order_change_mv start_change_mv read_droop_mv discharge_v vtl_v
    }
}

proc crossing::bad {message} {
    return -code error -errorcode {CROSSING BAD_INPUT} $message
}

proc crossing::temperature_name {temperature} {
    return [string map {- m} $temperature]
}

# Every case as {name process temperature vdd passives}
proc crossing::cases {} {
    variable processes
    variable temperatures
    variable passives
    variable low_supply
    variable low_vdd
    # signoff wants a typical corner with nominal passives in every configuration
    set cases [list {tt tt 27 1.8 nominal}]
    foreach process $processes {
        foreach temperature $temperatures {
            foreach level $passives {
                lappend cases [list ${process}_[temperature_name $temperature]_$level \
                    $process $temperature 1.8 $level]
            }
        }
    }
    foreach pair $low_supply {
        lassign $pair process temperature
        foreach level $passives {
            lappend cases [list ${process}_[temperature_name $temperature]_${level}_lv \
                $process $temperature $low_vdd $level]
        }
    }
    return $cases
}

# Names that match any of the glob patterns
proc crossing::matching {names patterns} {
    set found {}
    foreach name $names {
        foreach pattern $patterns {
            if {[string match $pattern $name]} {
                lappend found $name
                break
            }
        }
    }
    return $found
}

# The cases that the patterns pick, always with the typical corner
proc crossing::chosen {patterns} {
    set picked {}
    foreach case [cases] {
        set name [lindex $case 0]
        if {$name eq "tt" || [llength [matching [list $name] $patterns]]} {
            lappend picked $case
        }
    }
    return $picked
}

# Sets the netlist and the folder of a run; NETLIST is relative to the root
proc crossing::use {netlist} {
    variable root
    variable folder
    variable schematic
    if {$netlist eq ""} {
        return
    }
    if {[file pathtype $netlist] ne "relative"} {
        bad "NETLIST must be relative to the project's root, not '$netlist'"
    }
    if {![file isfile [file join $root $netlist]]} {
        bad "no netlist '$netlist'"
    }
    set schematic $netlist
    if {$netlist ne "build/spice/hci_sensor.spice"} {
        set tag [file tail [file dirname $netlist]]
        set folder [file join $root build study crossing_$tag]
    }
}

proc crossing::config {cases} {
    variable schematic
    set lines [list "kind = \"analog\"" "kit = \"sky130\""]
    foreach case $cases {
        lassign $case name process temperature vdd level
        lappend lines "\[\[corner\]\]" "name = \"$name\"" "process = \"$process\"" \
            "vdd = $vdd" "temp = $temperature"
        if {$level ne "nominal"} {
            lappend lines "res = \"$level\"" "cap = \"$level\""
        }
    }
    lappend lines "\[\[cell\]\]" "name = \"hci_sensor\"" "layout = \"\"" \
        "schematic = \"$schematic\""
    return [join $lines \n]\n
}

proc crossing::bench {deck} {
    return [join [list "\[\[bench\]\]" "name = \"sweep\"" "deck = \"$deck\"" \
        "post = \"tclsh bench/figures.tcl sweep\""] \n]\n
}

# The sweep deck with faster input edges. The high time is cut by the
# edge, so the duty cycle at mid-level stays at 50%.
proc crossing::fast_deck {text edge_ps} {
    set pattern {PULSE\(0 \{vdd\} 500n 300p 300p 9\.7n 20n 24\)}
    set width [format %g [expr {10000 - $edge_ps}]]p
    set pulse "PULSE(0 {vdd} 500n ${edge_ps}p ${edge_ps}p $width 20n 24)"
    if {[regsub -all $pattern $text $pulse text] != 1} {
        bad "the sweep deck has no single test-signal pulse of 300 ps edges"
    }
    return $text
}

# A printed value, or the two ends of a printed range
proc crossing::ends {text where} {
    set parts [split [string map {.. |} $text] |]
    if {[llength $parts] > 2} {
        bad "$where: not a value or range: '$text'"
    }
    return [lmap part $parts {figures::number $part $where}]
}

# Rows missed by one case's figures; a row without its figure is a miss
proc crossing::misses {case values} {
    variable rows
    set found {}
    foreach {figure least greatest} $rows {
        if {![dict exists $values $figure]} {
            lappend found "$figure missing"
            continue
        }
        foreach value [ends [dict get $values $figure] "$case $figure"] {
            if {($least ne "" && $value < $least) || ($greatest ne "" && $value > $greatest)} {
                lappend found "$figure [dict get $values $figure]"
                break
            }
        }
    }
    return $found
}

# Cases below the gain that the layout needs
proc crossing::short_of_room {case values signoff} {
    variable room_signoff
    variable room_crossing
    set room [expr {$signoff ? $room_signoff : $room_crossing}]
    if {![dict exists $values gain_mv_per_mv]} {
        return 1
    }
    set gain [lindex [ends [dict get $values gain_mv_per_mv] "$case gain"] 0]
    return [expr {$gain < $room}]
}

proc crossing::simulate {config name jobs} {
    variable root
    variable folder
    set relative [file join build study [file tail $folder] $name]
    set command [list signoff sim $config sweep --schematic -j $jobs --out $relative]
    cd $root
    # signoff sim exits non-zero when a row is missed; its figures are
    # read all the same
    catch {exec {*}$command 2>@1} output
    regsub {\n?child process exited abnormally$} $output {} output
    variant::write_text [file join $root $relative.txt] $output\n
    return $output
}

proc crossing::run {jobs pattern} {
    variable folder
    variable root
    variable schematic
    variable edge_corners
    variable fast_edge_ps
    file delete -force $folder
    file mkdir $folder

    set base [file join build study [file tail $folder]]
    set config [file join $base crossings.toml]
    variant::write_text [file join $root $config] \
        [config [chosen $pattern]][bench build/bench/tb_sweep.spice]

    set deck [file join $base tb_sweep_fast.spice]
    variant::write_text [file join $root $deck] \
        [fast_deck [variant::read_text [file join $root build bench tb_sweep.spice]] $fast_edge_ps]
    set edges [file join $base edges.toml]
    variant::write_text [file join $root $edges] \
        "include = \"signoff/hci_sensor.limits.toml\"\n[join [list "\[\[cell\]\]" \
        "name = \"hci_sensor\"" "layout = \"\"" \
        "schematic = \"$schematic\""] \n]\n[bench $deck]"

    set started [clock seconds]
    simulate $config crossings $jobs
    set corners [matching $edge_corners $pattern]
    if {[llength $corners] == [llength $edge_corners]} {
        simulate $edges edges $jobs
    } else {
        variant::write_text [file join $folder edges.txt] "edges not run for pattern $pattern\n"
    }
    puts "crossing: [expr {[clock seconds] - $started}] s with $jobs jobs"
}

# Table of every case from the printed figures of the last run
proc crossing::table {{pattern *}} {
    variable folder
    variable columns
    variable edge_corners
    variable fast_edge_ps
    set rows [variant::figures [variant::read_text [file join $folder crossings.txt]]]
    set edges [variant::figures [variant::read_text [file join $folder edges.txt]]]

    set lines [list "| case | process | temp C | VDD V | R and C | [join $columns { | }] | misses |" \
        "|[string repeat ---| [expr {[llength $columns] + 6}]]"]
    set status 0
    set listed {}
    foreach case [chosen $pattern] {
        lassign $case name process temperature vdd level
        lappend listed [list $name $process $temperature $vdd $level \
            [expr {[dict exists $rows $name] ? [dict get $rows $name] : {}}] 0]
    }
    foreach corner [matching $edge_corners $pattern] {
        lappend listed [list ${corner}_${fast_edge_ps}ps $corner "" 1.8 "" \
            [expr {[dict exists $edges $corner] ? [dict get $edges $corner] : {}}] 1]
    }
    foreach entry $listed {
        lassign $entry name process temperature vdd level values signoff
        set cells [list $name $process $temperature $vdd $level]
        foreach column $columns {
            lappend cells [expr {[dict exists $values $column] ? [dict get $values $column] : "n/a"}]
        }
        set missed [misses $name $values]
        if {$vdd == 1.8 && [short_of_room $name $values $signoff]} {
            lappend missed "short of the layout's gain room"
        }
        if {[llength $missed]} {
            set status 1
        }
        lappend cells [expr {[llength $missed] ? [join $missed ", "] : "none"}]
        lappend lines "| [join $cells { | }] |"
    }
    return [list [join $lines \n] $status]
}

proc crossing::main {arguments} {
    set usage "usage: tclsh bench/study/crossing.tcl run ?JOBS? ?PATTERNS? ?NETLIST?\
        | table ?PATTERNS? ?NETLIST?"
    try {
        set pattern *
        switch -- [lindex $arguments 0] {
            run {
                lassign $arguments action jobs pattern netlist
                if {[llength $arguments] > 4} {
                    bad $usage
                }
                if {$jobs eq ""} {
                    set jobs 4
                }
                if {$pattern eq ""} {
                    set pattern *
                }
                if {![string is integer -strict $jobs] || $jobs < 1} {
                    bad "JOBS must be a positive count, not '$jobs'"
                }
                use $netlist
                run $jobs $pattern
            }
            table {
                lassign $arguments action pattern netlist
                if {[llength $arguments] > 3} {
                    bad $usage
                }
                if {$pattern eq ""} {
                    set pattern *
                }
                use $netlist
            }
            default {
                bad $usage
            }
        }
        lassign [table $pattern] text status
    } trap {CROSSING BAD_INPUT} {message} {
        puts stderr "crossing: error: $message"
        return 2
    } trap {VARIANT BAD_INPUT} {message} {
        puts stderr "crossing: error: $message"
        return 2
    } trap {FIGURES BAD_INPUT} {message} {
        puts stderr "crossing: error: $message"
        return 2
    }
    variant::write_text [file join $crossing::folder crossing.md] $text\n
    puts $text
    return $status
}

if {[info exists argv0] && [file tail $argv0] eq "crossing.tcl"} {
    exit [crossing::main $argv]
}
