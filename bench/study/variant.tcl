# Sweep or mismatch bench on a variant of the hci_sensor schematic netlist, outside CI
# tclsh bench/study/variant.tcl NAME CHANGES ?CORNER? ?BENCH?
#
# CHANGES is a dict from device to a dict of new values, for example
# "Mmo_p {W 3 L 0.2} Mcl {G SENSE_B}". A device name without its branch
# suffix changes both Mmo_p_s and Mmo_p_r. The keys are W, L and nf, and
# D, G, S and B for the nets of a FET. A resistor takes only strips, which
# cuts it into that many equal strips in series, for example "Rb {strips 6}".
# BENCH is sweep (the default) or
# mismatch, which runs the 40 samples of its rows at tt and prints the rows.
# Run `make netlists` first.

namespace eval variant {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable pins {D 1 G 2 S 3 B 4}
    variable sizes {W L nf}

    # figures of the sweep bench, with their table headings
    variable columns {
        gain_mv_per_mv "gain mV/mV" nonlinearity_pct "nonlinearity %"
        range_mv "range mV" zero_offset_mv "zero stress mV"
        order_change_mv "order change mV" start_change_mv "start change mV"
        vtl_v "V_TL V" discharge_v "discharge V" vdds_droop_mv "VDDS droop mV"
        vdd_current_ua "IDD uA" read_droop_mv "read droop mV"
    }
}

source [file join $variant::root schematic hci_sensor.tcl]

proc variant::bad {message} {
    return -code error -errorcode {VARIANT BAD_INPUT} $message
}

proc variant::read_text {path} {
    if {![file isfile $path] || [catch {open $path r} chan]} {
        bad "cannot read $path"
    }
    set text [read $chan]
    close $chan
    return $text
}

# A study configuration: the block's schematic netlist and benches, each
# {name deck ?post?}
proc variant::config {schematic benches} {
    set lines [list "include = \"signoff/hci_sensor.limits.toml\"" \
        "\[\[cell\]\]" "name = \"hci_sensor\"" "layout = \"\"" \
        "schematic = \"$schematic\""]
    foreach bench $benches {
        lassign $bench name deck post
        lappend lines "\[\[bench\]\]" "name = \"$name\"" "deck = \"$deck\""
        if {$post ne ""} {
            lappend lines "post = \"$post\""
        }
    }
    return [join $lines \n]\n
}

proc variant::write_text {path text} {
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
}

# A resistor line cut into equal strips in series, joined by new nets
# named after the device
proc variant::strips {fields values} {
    lassign $fields name end1 end2 body model
    if {[dict keys $values] ne "strips"} {
        bad "$name is not a FET; a resistor takes only strips"
    }
    set strips [dict get $values strips]
    if {![string is integer -strict $strips] || $strips < 2} {
        bad "$name: strips must be a count of 2 or more, not '$strips'"
    }
    set params {}
    set length ""
    foreach field [lrange $fields 5 end] {
        if {![regexp {^(\w+)=(.*)$} $field -> key value]} {
            bad "cannot read parameter '$field' of $name"
        }
        if {[string tolower $key] eq "l"} {
            set length $value
        } else {
            lappend params $field
        }
    }
    if {![string is double -strict $length] || $length <= 0} {
        bad "$name: no positive length to cut"
    }
    set piece [format %.6g [expr {double($length) / $strips}]]
    set lines {}
    set from $end1
    for {set index 1} {$index <= $strips} {incr index} {
        set to [expr {$index == $strips ? $end2 : "[string range $name 1 end]_$index"}]
        lappend lines [join [list ${name}_$index $from $to $body $model L=$piece {*}$params]]
        set from $to
    }
    return [join $lines \n]
}

# One device line with its changes applied
proc variant::change {fields values} {
    variable pins
    variable sizes
    if {[lindex $fields 4] eq "sky130_fd_pr__res_high_po_0p35"} {
        return [strips $fields $values]
    }
    if {![string match sky130_fd_pr__?fet_01v8 [lindex $fields 5]]} {
        bad "[lindex $fields 0] is not a FET; only FETs can be changed"
    }
    set params {}
    foreach field [lrange $fields 6 end] {
        if {![regexp {^(\w+)=(.*)$} $field -> key value]} {
            bad "cannot read parameter '$field' of [lindex $fields 0]"
        }
        dict set params [string tolower $key] $value
    }
    dict for {key value} $values {
        if {[dict exists $pins $key]} {
            lset fields [dict get $pins $key] $value
        } elseif {$key in $sizes} {
            if {![string is double -strict $value] || $value <= 0} {
                bad "[lindex $fields 0]: $key must be a positive number, not '$value'"
            }
            dict set params [string tolower $key] $value
        } else {
            bad "[lindex $fields 0]: unknown key '$key'; the keys are $sizes [dict keys $pins]"
        }
    }
    if {[dict exists $params ad]} {
        lassign [::hci::junctions [dict get $params w] [dict get $params nf]] ad as pd ps
        set params [dict merge $params [dict create ad $ad as $as pd $pd ps $ps]]
    }
    set line [lrange $fields 0 5]
    dict for {key value} $params {
        lappend line $key=$value
    }
    return [join $line]
}

# The netlist text with every change applied; each change must hit a device
proc variant::netlist {text changes} {
    set text [string map [list "\n+" " "] $text]
    set lines {}
    set hits {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        set name [string range [lindex $fields 0] 1 end]
        if {[string index $line 0] eq "X" && [llength $fields] >= 5} {
            dict for {device values} $changes {
                if {$name eq $device || $name in [list ${device}_s ${device}_r]} {
                    set line [change $fields $values]
                    dict incr hits $device
                }
            }
        }
        lappend lines $line
    }
    dict for {device values} $changes {
        if {![dict exists $hits $device]} {
            bad "no device $device (or ${device}_s and ${device}_r) in the netlist"
        }
    }
    return [join $lines \n]
}

# Figures of each corner from the lines that signoff sim prints
proc variant::figures {output {bench sweep}} {
    set rows {}
    foreach line [split $output \n] {
        if {[regexp "^$bench (\\w+): (.*)\$" $line -> corner rest]} {
            set values {}
            foreach item [split $rest ,] {
                if {[regexp {^\s*(\w+)=(\S+)\s*$} $item -> key value]} {
                    dict set values $key $value
                }
            }
            dict set rows $corner $values
        }
    }
    return $rows
}

# Table of the sweep figures at each corner; 1 if a corner printed none
proc variant::report {title rows corners} {
    variable columns
    set headings [list corner]
    foreach {key heading} $columns {
        lappend headings $heading
    }
    puts $title
    puts "| [join $headings { | }] |"
    puts "|[string repeat ---| [llength $headings]]"
    set status 0
    foreach corner $corners {
        if {![dict exists $rows $corner]} {
            puts "| $corner | failed |"
            set status 1
            continue
        }
        set values [dict get $rows $corner]
        set cells [list $corner]
        foreach {key heading} $columns {
            lappend cells [expr {[dict exists $values $key] ? [dict get $values $key] : "n/a"}]
        }
        puts "| [join $cells { | }] |"
    }
    return $status
}

proc variant::main {arguments} {
    variable root
    variable columns
    set usage "usage: tclsh bench/study/variant.tcl NAME CHANGES ?CORNER? ?BENCH?"
    try {
        if {[llength $arguments] < 2 || [llength $arguments] > 4} {
            bad "wrong number of arguments\n$usage"
        }
        lassign $arguments name changes corner bench
        if {$bench eq ""} {
            set bench sweep
        }
        if {$bench ni {sweep mismatch}} {
            bad "unknown bench '$bench'; the benches are sweep and mismatch"
        }
        if {![regexp {^[A-Za-z0-9][A-Za-z0-9_.-]*$} $name]} {
            bad "bad run name '$name'"
        }
        if {[catch {dict size $changes}]} {
            bad "changes are not a Tcl dict: $changes"
        }
        set folder [file join $root build study $name]
        file delete -force $folder
        file mkdir $folder
        set source [read_text [file join $root build spice hci_sensor.spice]]
        write_text [file join $folder hci_sensor.spice] [netlist $source $changes]\n

        # a study configuration beside the variant netlist
        set relative build/study/$name
        write_text [file join $folder sweep.toml] [config $relative/hci_sensor.spice \
            [list [list $bench build/bench/tb_$bench.spice "tclsh bench/figures.tcl $bench"]]]
        set command [list signoff sim $relative/sweep.toml $bench --schematic --out $relative/sim]
        if {$corner ne ""} {
            lappend command --corner $corner
        }
        # signoff sim exits non-zero when a row is missed, which a variant
        # may well do, so its figures are read all the same
        cd $root
        catch {exec {*}$command 2>@1} output
        regsub {\n?child process exited abnormally$} $output {} output
        write_text [file join $folder sim.txt] $output\n
    } trap {VARIANT BAD_INPUT} {message} {
        puts stderr "variant: error: $message"
        return 2
    }

    # the mismatch rows as signoff prints them, failing on none
    if {$bench eq "mismatch"} {
        set lines [lsearch -all -inline [split $output \n] "row *"]
        puts "$name {$changes}"
        puts [join $lines \n]
        return [expr {[llength $lines] ? 0 : 1}]
    }

    # table of the figures, failing on a corner that printed none
    set places {}
    foreach place {tt ss_cold ff_hot sf_cold fs_hot} {
        if {$corner eq "" || $place eq $corner} {
            lappend places $place
        }
    }
    return [report "$name {$changes}" [figures $output] $places]
}

if {[info exists argv0] && [file tail $argv0] eq "variant.tcl"} {
    exit [variant::main $argv]
}
