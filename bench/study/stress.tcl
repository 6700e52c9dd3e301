# Gate-source and drain-source voltage of every hci_sensor FET in every mode, outside CI
# tclsh bench/study/stress.tcl run | check TABLE

namespace eval stress {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable folder [file join $root build study stress]

    # PMOS classes by device name (every other FET is in class other)
    variable classes {
        signal {Mp0_s Mp0_r Mp1_s Mp1_r Mp2_s Mp2_r}
        driver {Mma_p_* Mmt_p_* Mmo_p_*}
        hold {Mmh_p_*}
    }
    variable gated_classes {signal driver}
    variable gated_modes {stress_high stress_low sleep}

    # Pin levels of each mode, as fractions of VDD. stress_low has the levels
    # of sleep, read those of park and measure_low those of wake, and each
    # stays a mode of its own in the table.
    variable pins {IN_SN IN_SP IN_RN IN_RP PU_B SENSE_B PRE_B}
    variable modes {
        stress_high    {1 1 0 1 1 1 1}
        stress_low     {0 1 0 1 0 1 1}
        sleep          {0 1 0 1 0 1 1}
        park           {0 0 0 0 1 1 1}
        wake           {0 0 0 0 1 0 1}
        wake_precharge {0 0 0 0 1 0 0}
        measure_high   {1 1 1 1 1 0 1}
        measure_low    {0 0 0 0 1 0 1}
        read           {0 0 0 0 1 1 1}
    }
    variable corners {tt ss_cold ff_hot sf_cold fs_hot}

    variable columns {mode corner device type class vgs vds vgd vbs}
    variable required {mode corner device type class vgs vds}

    # stress clock of the transient, from sleep
    variable clock {start 10e-9 period 20e-9 periods 10 step 20e-12}
}

source [file join $stress::root bench study variant.tcl]

proc stress::bad {message} {
    return -code error -errorcode {STRESS BAD_INPUT} $message
}

proc stress::number {value} {
    set text [format %.4f $value]
    if {$text eq "-0.0000"} {
        return 0.0000
    }
    return $text
}

proc stress::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# Ports and FETs of the hci_sensor subcircuit, as {ports {...} fets {name {type D G S B} ...}}
proc stress::netlist {text} {
    set text [string map [list "\n+" " "] $text]
    set ports {}
    set fets {}
    set inside 0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $fields 0]]
        if {$keyword eq ".subckt" && [lindex $fields 1] eq "hci_sensor"} {
            set inside 1
            set ports [lrange $fields 2 end]
        } elseif {$keyword eq ".ends"} {
            set inside 0
        } elseif {$inside && [regexp {^X(\S+)$} [lindex $fields 0] -> name]
                && [regexp {^sky130_fd_pr__([np]fet)_01v8$} [lindex $fields 5] -> type]} {
            dict set fets $name [list $type {*}[lrange $fields 1 4]]
        }
    }
    if {![llength $ports]} {
        bad "no subcircuit hci_sensor in the netlist"
    }
    if {![dict size $fets]} {
        bad "no FETs in subcircuit hci_sensor"
    }
    return [dict create ports $ports fets $fets]
}

# Group title and kind of every FET in the schematic's device table
proc stress::device_table {} {
    set table {}
    foreach {part title devices} [::hci::devices] {
        regsub { \([^)]*\)} $title {} title
        foreach {name kind nets sizes} $devices {
            if {$kind in {nfet pfet}} {
                dict set table $name [list $kind $title]
            }
        }
    }
    return $table
}

proc stress::classify {device type} {
    variable classes
    if {$type eq "pfet"} {
        dict for {class patterns} $classes {
            foreach pattern $patterns {
                if {[string match $pattern $device]} {
                    return $class
                }
            }
        }
    }
    return other
}

# PMOS devices by class, and the other PMOS by group
proc stress::classification {devices} {
    variable classes
    set table [device_table]
    set result [dict create]
    foreach class [dict keys $classes] {
        dict set result $class {}
    }
    set rest {}
    foreach device $devices {
        lassign [dict get $table $device] type group
        if {$type ne "pfet"} {
            continue
        }
        set class [classify $device $type]
        if {$class eq "other"} {
            dict lappend rest $group $device
        } else {
            dict lappend result $class $device
        }
    }
    dict set result other $rest
    return $result
}

# A class entry that matches no PMOS of the netlist would leave a renamed
# device out of the gate without a word, so the run refuses it.
proc stress::unmatched {fets} {
    variable classes
    set missing {}
    dict for {class patterns} $classes {
        foreach pattern $patterns {
            set hit 0
            dict for {name fet} $fets {
                if {[lindex $fet 0] eq "pfet" && [string match $pattern $name]} {
                    set hit 1
                    break
                }
            }
            if {!$hit} {
                lappend missing $pattern
            }
        }
    }
    return $missing
}

# Net names of the testbench for each port; the gate pins are joined to
# the driver outputs, so there is no ageing source
proc stress::port_nets {ports} {
    set nets {}
    foreach port $ports {
        switch -- $port {
            VSS { dict set nets $port 0 }
            G_S { dict set nets $port drv_s }
            G_R { dict set nets $port drv_r }
            default { dict set nets $port [string tolower $port] }
        }
    }
    return $nets
}

proc stress::node {net port_nets} {
    if {[dict exists $port_nets $net]} {
        return [dict get $port_nets $net]
    }
    return xdut.[string tolower $net]
}

proc stress::instance {ports} {
    return "xdut [join [dict values [port_nets $ports]]] hci_sensor"
}

# Source of each device terminal: for a PMOS the higher diffusion, for an
# NMOS the lower. Returns {vgs vds vgd vbs}.
proc stress::terminals {type drain gate source body} {
    if {($type eq "pfet") == ($drain > $source)} {
        lassign [list $source $drain] drain source
    }
    return [list [expr {$gate - $source}] [expr {$drain - $source}] \
        [expr {$gate - $drain}] [expr {$body - $source}]]
}

# Node voltages of one operating point, from ngspice's "print all"
proc stress::read_op {path} {
    set values {}
    foreach line [split [::variant::read_text $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\S+) = (\S+)$} $line -> name value] || ![is_number $value]} {
            bad "$path: cannot read line '$line'"
        }
        dict set values $name $value
    }
    if {![dict size $values]} {
        bad "$path is empty"
    }
    return $values
}

proc stress::voltage {values net port_nets where} {
    set node [node $net $port_nets]
    if {$node eq "0"} {
        return 0.0
    }
    if {![dict exists $values $node]} {
        bad "$where: no voltage of node $node"
    }
    return [dict get $values $node]
}

# Table rows of one operating point, checking first that the pins sit at
# the levels of the mode, so that a stale or failed point is not read
proc stress::rows {mode corner parsed values} {
    variable pins
    variable modes
    set port_nets [port_nets [dict get $parsed ports]]
    set where "$mode at $corner"
    set vdd [voltage $values VDD $port_nets $where]
    foreach pin $pins level [dict get $modes $mode] {
        set value [voltage $values $pin $port_nets $where]
        if {abs($value - $level * $vdd) > 1e-3} {
            bad "$where: $pin is at [number $value] V, not [number [expr {$level * $vdd}]] V"
        }
    }
    set rows {}
    dict for {device fet} [dict get $parsed fets] {
        lassign $fet type drain gate source body
        set volts [lmap net [list $drain $gate $source $body] {
            voltage $values $net $port_nets $where
        }]
        set row [list $mode $corner $device $type [classify $device $type]]
        foreach value [terminals $type {*}$volts] {
            lappend row [number $value]
        }
        lappend rows $row
    }
    return $rows
}

proc stress::format_table {rows} {
    variable columns
    set lines [list "# volts, with the source at the higher diffusion of a PMOS and the lower of an NMOS" \
        [join $columns " "]]
    foreach row $rows {
        lappend lines [format "%-14s %-7s %-11s %s %-6s %8s %8s %8s %8s" {*}$row]
    }
    return [join $lines \n]\n
}

# --- decks ---------------------------------------------------------------

proc stress::sources {ports} {
    variable pins
    set lines [list [instance $ports] "Vdd vdd 0 {vdd}"]
    foreach pin $pins {
        set net [string tolower $pin]
        lappend lines "V$net $net 0 {vdd*level_$net}"
    }
    lappend lines "Cload_s out_s 0 100f" "Ileak_s out_s 0 1n" \
        "Cload_r out_r 0 100f" "Ileak_r out_r 0 1n"
    return $lines
}

proc stress::levels_param {levels} {
    variable pins
    return ".param [join [lmap pin $pins level $levels {
        string cat level_[string tolower $pin] = $level
    }]]"
}

proc stress::op_deck {ports} {
    variable pins
    variable modes
    set lines [list "* hci_sensor stress study: one operating point a mode" \
        [levels_param [lindex $modes 1]] {*}[sources $ports] ".control" "set num_threads=1"]
    dict for {mode levels} $modes {
        foreach pin $pins level $levels {
            lappend lines "alterparam level_[string tolower $pin] = $level"
        }
        lappend lines reset op "print all > op_$mode.txt"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Stress clock on IN_SN and PU_B from sleep, writing the nets of the gated PMOS
proc stress::tran_deck {ports vectors} {
    variable clock
    variable modes
    set start [dict get $clock start]
    set period [dict get $clock period]
    set width [format %g [expr {$period / 2 - 300e-12}]]
    set stop [format %g [expr {$start + $period * [dict get $clock periods]}]]
    set pulse "PULSE(0 {vdd} [format %g $start] 300p 300p $width [format %g $period] [dict get $clock periods])"
    set lines [list "* hci_sensor stress study: stress clock from sleep" \
        [levels_param [dict get $modes stress_high]]]
    foreach line [sources $ports] {
        if {[regexp {^V(in_sn|pu_b) (\S+) 0 } $line -> name net]} {
            set line "V$name $net 0 $pulse"
        }
        lappend lines $line
    }
    set step [format %g [dict get $clock step]]
    lappend lines ".option method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "tran $step $stop 0 $step" \
        "wrdata tran.txt [join [lmap vector $vectors {string cat v($vector)}]]" \
        ".endc" ".end"
    return [join $lines \n]\n
}

# --- simulation ----------------------------------------------------------

proc stress::config {} {
    return [::variant::config build/spice/hci_sensor.spice {
        {stress_op build/study/stress/op.spice}
        {stress_tran build/study/stress/tran.spice}
    }]
}

# One signoff sim call on one core; any ngspice error fails the study
proc stress::simulate {bench chosen out} {
    variable root
    set command [list signoff sim build/study/stress/stress.toml $bench --schematic \
        --corner [join $chosen ,] -j 1 --out build/study/stress/$out]
    cd $root
    set status [catch {exec {*}$command 2>@1} output]
    ::variant::write_text [file join $root build study stress $out.txt] $output\n
    if {$status} {
        bad "signoff sim of $bench failed:\n$output"
    }
    foreach corner $chosen {
        set log [file join $root build study stress $out spec $bench $corner run.log]
        set text [::variant::read_text $log]
        if {[regexp -line {^(Error.*|.*simulation\(s\) aborted.*)$} $text -> line]} {
            bad "$log: $line"
        }
    }
}

# Columns of wrdata with a header, as a dict of name -> list
proc stress::read_wave {path} {
    set lines [split [string trim [::variant::read_text $path]] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time" || [llength $lines] < 3} {
        bad "$path: no time column or no data"
    }
    set columns [lmap name $names {list}]
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            bad "$path: cannot read line '$line'"
        }
        set index 0
        foreach value $fields {
            if {![is_number $value]} {
                bad "$path: not a number '$value'"
            }
            lset columns $index end+1 $value
            incr index
        }
    }
    set waves {}
    foreach name $names column $columns {
        dict set waves $name $column
    }
    return $waves
}

# Vectors that the transient writes: every net of the gated PMOS
proc stress::tran_vectors {parsed} {
    variable gated_classes
    set port_nets [port_nets [dict get $parsed ports]]
    set vectors {}
    dict for {device fet} [dict get $parsed fets] {
        lassign $fet type
        if {[classify $device $type] ni $gated_classes} {
            continue
        }
        foreach net [lrange $fet 1 4] {
            set node [node $net $port_nets]
            if {$node ne "0" && $node ni $vectors} {
                lappend vectors $node
            }
        }
    }
    return $vectors
}

# Worst Vgs of each gated PMOS over the stress clock, with the time below
# 0 V (at the table's precision) and below -0.1 V in one clock period
proc stress::transient {parsed waves} {
    variable gated_classes
    variable clock
    set port_nets [port_nets [dict get $parsed ports]]
    set times [dict get $waves time]
    set periods [dict get $clock periods]
    set figures {}
    dict for {device fet} [dict get $parsed fets] {
        lassign $fet type
        set class [classify $device $type]
        if {$class ni $gated_classes} {
            continue
        }
        set columns [lmap net [lrange $fet 1 4] {
            set node [node $net $port_nets]
            if {$node eq "0"} {
                lrepeat [llength $times] 0.0
            } elseif {[dict exists $waves v($node)]} {
                dict get $waves v($node)
            } else {
                bad "transient: no wave of node $node"
            }
        }]
        set least Inf
        set at 0
        set below {0.0 0.0}
        set last {}
        foreach time $times drain [lindex $columns 0] gate [lindex $columns 1] \
                source [lindex $columns 2] body [lindex $columns 3] {
            set vgs [lindex [terminals $type $drain $gate $source $body] 0]
            if {$vgs < $least} {
                set least $vgs
                set at $time
            }
            if {$last ne ""} {
                lassign $last previous_time previous_vgs
                set index 0
                foreach limit {-0.00005 -0.1} {
                    lset below $index [expr {[lindex $below $index] \
                        + [time_below $previous_time $previous_vgs $time $vgs $limit]}]
                    incr index
                }
            }
            set last [list $time $vgs]
        }
        dict set figures $device [list $class $least $at \
            [expr {[lindex $below 0] / $periods}] [expr {[lindex $below 1] / $periods}]]
    }
    return $figures
}

# Time of one step that a linear wave spends below the limit
proc stress::time_below {time0 value0 time1 value1 limit} {
    set span [expr {$time1 - $time0}]
    if {$value0 < $limit && $value1 < $limit} {
        return $span
    }
    if {$value0 >= $limit && $value1 >= $limit} {
        return 0.0
    }
    set fraction [expr {($limit - $value0) / ($value1 - $value0)}]
    return [expr {$value0 < $limit ? $fraction * $span : (1 - $fraction) * $span}]
}

proc stress::print_transient {figures} {
    variable clock
    puts "Stress clock from sleep at tt, [dict get $clock periods] periods of\
        [expr {[dict get $clock period] * 1e9}] ns (not gated)"
    puts "| device | class | worst Vgs V | at ns | below 0 V, ns a period | below -0.1 V, ns a period |"
    puts "|---|---|---|---|---|---|"
    dict for {device values} $figures {
        lassign $values class least at below_zero below_tenth
        puts [format "| %s | %s | %s | %.2f | %.2f | %.2f |" $device $class [number $least] \
            [expr {$at * 1e9}] [expr {$below_zero * 1e9}] [expr {$below_tenth * 1e9}]]
    }
}

# --- check ---------------------------------------------------------------

# Rows of a table file as dicts, refusing anything it cannot read
proc stress::read_table {path} {
    variable columns
    variable required
    variable modes
    variable corners
    variable classes
    set table [device_table]
    set known [concat [dict keys $classes] other]
    set header {}
    set rows {}
    set seen {}
    set number 0
    foreach line [split [::variant::read_text $path] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields] || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        set where "$path:$number"
        if {![llength $header]} {
            set header $fields
            foreach name $header {
                if {$name ni $columns || [llength [lsearch -all -exact $header $name]] > 1} {
                    bad "$where: unknown or repeated column '$name'"
                }
            }
            foreach name $required {
                if {$name ni $header} {
                    bad "$where: no column '$name'"
                }
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            bad "$where: [llength $fields] fields, want [llength $header]: $line"
        }
        set row {}
        foreach name $header value $fields {
            dict set row $name $value
        }
        dict with row {
            if {![dict exists $modes $mode]} {
                bad "$where: unknown mode '$mode'"
            }
            if {$corner ni $corners} {
                bad "$where: unknown corner '$corner'"
            }
            if {$class ni $known} {
                bad "$where: unknown class '$class'"
            }
            if {![dict exists $table $device]} {
                bad "$where: $device is not in the device table of schematic/hci_sensor.tcl"
            }
            set kind [lindex [dict get $table $device] 0]
            if {$type ne $kind} {
                bad "$where: $device is a $kind, not a $type"
            }
            if {[classify $device $type] ne $class} {
                bad "$where: $device is in class [classify $device $type], not $class"
            }
        }
        foreach name [lrange $header 5 end] {
            if {![is_number [dict get $row $name]]} {
                bad "$where: $name is not a number: '[dict get $row $name]'"
            }
        }
        set key [list [dict get $row mode] [dict get $row corner]]
        if {[dict exists $seen $key] && [dict get $row device] in [dict get $seen $key]} {
            bad "$where: [dict get $row device] appears twice in [join $key { at }]"
        }
        dict lappend seen $key [dict get $row device]
        lappend rows $row
    }
    if {![llength $header]} {
        bad "$path is empty"
    }
    if {![llength $rows]} {
        bad "$path has a header but no rows"
    }
    check_coverage $path $seen
    return $rows
}

# Every gated mode is there, every mode and corner holds the same devices,
# and at least one gated PMOS is among them, so no part of the gate is empty
proc stress::check_coverage {path seen} {
    variable gated_modes
    variable gated_classes
    set present [lsort -unique [lmap key [dict keys $seen] {lindex $key 0}]]
    foreach mode $gated_modes {
        if {$mode ni $present} {
            bad "$path: no rows of gated mode $mode"
        }
    }
    set reference {}
    dict for {key devices} $seen {
        set devices [lsort $devices]
        if {$reference eq ""} {
            lassign [list $key $devices] first reference
        } elseif {$devices ne $reference} {
            bad "$path: [join $key { at }] has other devices than [join $first { at }]"
        }
    }
    set table [device_table]
    set gated 0
    foreach device $reference {
        if {[classify $device [lindex [dict get $table $device] 0]] in $gated_classes} {
            incr gated
        }
    }
    if {!$gated} {
        bad "$path: no PMOS of the gated classes ($gated_classes)"
    }
}

proc stress::select {rows key values} {
    set found {}
    foreach row $rows {
        if {[dict get $row $key] in $values} {
            lappend found $row
        }
    }
    return $found
}

proc stress::worst {rows} {
    set found {}
    foreach row $rows {
        if {$found eq "" || [dict get $row vgs] < [dict get $found vgs]} {
            set found $row
        }
    }
    return $found
}

proc stress::cells {row} {
    if {$row eq ""} {
        return {- - -}
    }
    return [list [number [dict get $row vgs]] [dict get $row device] [dict get $row corner]]
}

# Prints the report of a table; returns 0 when no gated PMOS is below 0 V
proc stress::check {path} {
    variable modes
    variable gated_modes
    variable gated_classes
    set rows [read_table $path]
    set table [device_table]
    set pmos [select $rows type pfet]

    puts "PMOS classes"
    set devices [lsort -unique [lmap row $pmos {dict get $row device}]]
    set classification [classification $devices]
    dict for {class members} $classification {
        if {$class eq "other"} {
            dict for {group names} $members {
                puts "  other, $group: [join $names]"
            }
        } else {
            puts "  $class[expr {$class in $gated_classes ? " (gated)" : ""}]: [join $members]"
        }
    }
    puts ""

    puts "Worst PMOS Vgs in each mode (gated classes: $gated_classes)"
    puts "| mode | gated | worst Vgs V | device | corner | class | worst gated-class Vgs V | device | corner |"
    puts "|---|---|---|---|---|---|---|---|---|"
    set violations {}
    foreach mode [dict keys $modes] {
        set in_mode [select $pmos mode $mode]
        if {![llength $in_mode]} {
            continue
        }
        set gated [expr {$mode in $gated_modes}]
        set worst [worst $in_mode]
        set class_rows [select $in_mode class $gated_classes]
        puts "| $mode | [expr {$gated ? "yes" : "no"}] | [join [cells $worst] { | }] |\
            [dict get $worst class] | [join [cells [worst $class_rows]] { | }] |"
        if {$gated} {
            foreach row $class_rows {
                if {[dict get $row vgs] < 0} {
                    lappend violations $row
                }
            }
        }
    }
    puts ""

    set holds [select $pmos class hold]
    if {[llength $holds]} {
        puts "The hold PMOS keep the last driver stage's gate at VDD outside measurement,\
            so they are on by design in stress and sleep and are not gated:"
        foreach mode $gated_modes {
            set hold [worst [select $holds mode $mode]]
            if {$hold ne ""} {
                lassign [cells $hold] vgs device corner
                puts "  $mode: Vgs $vgs V ($device, $corner)"
            }
        }
        puts ""
    }

    puts "Other PMOS below 0 V in the gated modes (not gated)"
    set listed 0
    foreach device $devices {
        set device_rows [select $pmos device $device]
        if {[dict get [lindex $device_rows 0] class] ne "other"} {
            continue
        }
        set worst [worst [select $device_rows mode $gated_modes]]
        if {$worst ne "" && [dict get $worst vgs] < 0} {
            lassign [cells $worst] vgs name corner
            puts "  $device ([lindex [dict get $table $device] 1]): $vgs V in [dict get $worst mode] at $corner"
            incr listed
        }
    }
    if {!$listed} {
        puts "  none"
    }
    puts ""

    if {[llength $violations]} {
        set worst [worst $violations]
        lassign [cells $worst] vgs device corner
        set count [llength $violations]
        puts "FAIL: gated PMOS below 0 V in $count [expr {$count == 1 ? "row" : "rows"}],\
            the worst $device at $vgs V in [dict get $worst mode] at $corner"
        return 1
    }
    puts "PASS: no PMOS of classes $gated_classes below 0 V in modes $gated_modes"
    return 0
}

# --- run -----------------------------------------------------------------

proc stress::run {} {
    variable root
    variable folder
    variable modes
    variable corners
    set netlist_path [file join $root build spice hci_sensor.spice]
    if {![file isfile $netlist_path]} {
        bad "no build/spice/hci_sensor.spice; run make netlists first"
    }
    set parsed [netlist [::variant::read_text $netlist_path]]
    set missing [unmatched [dict get $parsed fets]]
    if {[llength $missing]} {
        bad "no PMOS in the netlist for class entries: $missing"
    }
    set table [device_table]
    dict for {device fet} [dict get $parsed fets] {
        if {![dict exists $table $device]} {
            bad "$device of the netlist is not in the device table of schematic/hci_sensor.tcl"
        }
    }

    file delete -force $folder
    file mkdir $folder
    set ports [dict get $parsed ports]
    set vectors [tran_vectors $parsed]
    ::variant::write_text [file join $folder stress.toml] [config]
    ::variant::write_text [file join $folder op.spice] [op_deck $ports]
    ::variant::write_text [file join $folder tran.spice] [tran_deck $ports $vectors]

    simulate stress_op $corners op
    set rows {}
    foreach corner $corners {
        set run [file join $folder op spec stress_op $corner]
        foreach mode [dict keys $modes] {
            lappend rows {*}[rows $mode $corner $parsed [read_op [file join $run op_$mode.txt]]]
        }
    }
    set table_path [file join $folder table.txt]
    ::variant::write_text $table_path [format_table $rows]

    simulate stress_tran tt tran
    set waves [read_wave [file join $folder tran spec stress_tran tt tran.txt]]
    set figures [transient $parsed $waves]

    puts "Table: build/study/stress/table.txt"
    puts ""
    set status [check $table_path]
    puts ""
    print_transient $figures
    return $status
}

proc stress::main {arguments} {
    set usage "usage: tclsh bench/study/stress.tcl run | check TABLE"
    try {
        switch -- [lindex $arguments 0] {
            run {
                if {[llength $arguments] != 1} {
                    bad $usage
                }
                return [run]
            }
            check {
                if {[llength $arguments] != 2} {
                    bad $usage
                }
                return [check [lindex $arguments 1]]
            }
            default {
                bad $usage
            }
        }
    } trap {STRESS BAD_INPUT} {message} {
        puts stderr "stress: error: $message"
        return 2
    } trap {VARIANT BAD_INPUT} {message} {
        puts stderr "stress: error: $message"
        return 2
    }
}

if {[info exists argv0] && [file tail $argv0] eq "stress.tcl"} {
    exit [stress::main $argv]
}
