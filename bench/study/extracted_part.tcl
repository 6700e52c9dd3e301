# Sweep bench on the hci_sensor schematic with one part taken from its extracted layout, outside CI
# tclsh bench/study/extracted_part.tcl PART ?CORNER? | netlist PART SCHEMATIC EXTRACTED

source [file join [file dirname [file normalize [info script]]] variant.tcl]

namespace eval extracted {
    variable root $::variant::root
    variable corners {tt ss_cold ff_hot sf_cold fs_hot}

    # ngspice runs at once; signoff sim gives each run one thread
    variable jobs 4

    # nets that every part reaches, which need no other user in the block
    variable supplies {VDD VSS}
}

proc extracted::bad {message} {
    return -code error -errorcode {EXTRACTED BAD_INPUT} $message
}

# Devices and port nets of a part, from the device table
proc extracted::table {part} {
    if {$part ni $::hci::parts} {
        bad "unknown part '$part'; the parts are $::hci::parts"
    }
    set devices {}
    foreach {owner title list} [hci::devices] {
        if {$owner eq $part} {
            foreach {name kind nets sizes} $list {
                lappend devices $name
            }
        }
    }
    return [list $devices [dict keys [hci::part_ports $part]]]
}

# Cards of a netlist, each the list of its lines: the first line and the
# continuation lines (starting with +) after it
proc extracted::cards {text what} {
    set cards {}
    set card {}
    foreach line [split [string trimright $text \n] \n] {
        if {[string index $line 0] eq "+"} {
            if {![llength $card]} {
                bad "the $what netlist starts with a continuation line: $line"
            }
            lappend card $line
            continue
        }
        if {[llength $card]} {
            lappend cards $card
        }
        set card [list $line]
    }
    if {[llength $card]} {
        lappend cards $card
    }
    return $cards
}

proc extracted::words {card} {
    set words {}
    foreach line $card {
        lappend words {*}[regexp -all -inline {\S+} [string trimleft $line +]]
    }
    return $words
}

# Index of the first card of a .subckt NAME and of its .ends, or -1 for either
proc extracted::find {cards name what} {
    set start -1
    set end -1
    set index 0
    foreach card $cards {
        set words [words $card]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {$start >= 0 && $end < 0} {
                bad "a .subckt starts inside .subckt $name of the $what netlist"
            }
            if {[string equal -nocase [lindex $words 1] $name]} {
                if {$start >= 0} {
                    bad "the $what netlist holds .subckt $name twice"
                }
                set start $index
            }
        } elseif {$keyword eq ".ends" && $start >= 0 && $end < 0} {
            if {[llength $words] > 1 && ![string equal -nocase [lindex $words 1] $name]} {
                bad ".subckt $name of the $what netlist is closed by '[join $words]'"
            }
            set end $index
        }
        incr index
    }
    if {$start >= 0 && $end < 0} {
        bad ".subckt $name of the $what netlist has no .ends"
    }
    return [list $start $end]
}

# Nets of an element card: every word after the name but its parameters
# and, for a subcircuit instance, its model
proc extracted::nets {words} {
    set nets [lsearch -all -inline -not [lrange $words 1 end] *=*]
    if {[string match -nocase X* [lindex $words 0]]} {
        set nets [lrange $nets 0 end-1]
    }
    return $nets
}

# The schematic netlist with the part's devices taken out of hci_sensor and
# one instance of the extracted subcircuit put in place of the first of them.
# The subcircuit itself is placed ahead of hci_sensor.
proc extracted::netlist {schematic extracted part devices ports} {
    variable supplies

    # the extracted subcircuit and its ports
    set cards [cards $extracted extracted]
    lassign [find $cards $part extracted] start end
    if {$start < 0} {
        bad "the extracted netlist holds no .subckt $part"
    }
    set found [lsearch -all -inline -not [lrange [words [lindex $cards $start]] 2 end] *=*]
    if {$found ne $ports} {
        bad "the extracted $part has the ports {$found}, but the device table gives {$ports}"
    }
    set block [concat {*}[lrange $cards $start $end]]

    # hci_sensor in the schematic netlist
    set cards [cards $schematic schematic]
    if {[lindex [find $cards $part schematic] 0] >= 0} {
        bad "the schematic netlist already holds a .subckt $part"
    }
    lassign [find $cards hci_sensor schematic] start end
    if {$start < 0} {
        bad "the schematic netlist holds no .subckt hci_sensor"
    }

    # take the part's devices out
    set wanted {}
    foreach device $devices {
        dict set wanted [string tolower $device] $device
    }
    set hits {}
    set inner {}
    set kept {}
    set place -1
    foreach card [lrange $cards $start+1 $end-1] {
        set words [words $card]
        set name [string tolower [string range [lindex $words 0] 1 end]]
        if {[string match -nocase X* [lindex $words 0]] && [dict exists $wanted $name]} {
            dict incr hits [dict get $wanted $name]
            lappend inner {*}[nets $words]
            if {$place < 0} {
                set place [llength $kept]
            }
            continue
        }
        lappend kept $card
    }
    foreach device $devices {
        if {![dict exists $hits $device]} {
            bad "device $device of $part is not in hci_sensor"
        }
        if {[dict get $hits $device] > 1} {
            bad "device $device of $part is in hci_sensor [dict get $hits $device] times"
        }
    }

    # nets that the rest of hci_sensor reaches, its own ports among them
    set header [lsearch -all -inline -not [lrange [words [lindex $cards $start]] 2 end] *=*]
    set used [lmap net $header {string tolower $net}]
    foreach card $kept {
        set words [words $card]
        if {[llength $words] && ![string match {[*.]*} [lindex $words 0]]} {
            lappend used {*}[lmap net [nets $words] {string tolower $net}]
        }
    }
    foreach port $ports {
        if {$port ni $supplies && [string tolower $port] ni $used} {
            bad "port $port of $part is used by no other line of hci_sensor, so the instance would leave it open"
        }
    }

    # a net inside the part must stay inside
    set lower [lmap port $ports {string tolower $port}]
    foreach net [lsort -unique $inner] {
        if {[string tolower $net] ni $lower && [string tolower $net] in $used} {
            bad "net $net is inside $part, which has no port for it, but the rest of hci_sensor uses it too"
        }
    }

    set instance [list [join [list Xextracted_$part {*}$ports $part]]]
    set kept [linsert $kept $place $instance]
    set lines [concat {*}[lrange $cards 0 $start-1]]
    lappend lines "* $part from its extracted layout, in place of its schematic devices"
    lappend lines {*}$block
    lappend lines {*}[lindex $cards $start] {*}[concat {*}$kept]
    lappend lines {*}[concat {*}[lrange $cards $end end]]
    return [join $lines \n]\n
}

proc extracted::run {part corner} {
    variable root
    variable corners
    variable jobs
    if {$corner ne "" && $corner ni $corners} {
        bad "unknown corner '$corner'; the corners are $corners"
    }
    set places [expr {$corner eq "" ? $corners : [list $corner]}]
    lassign [table $part] devices ports
    set extracted_path [file join $root build extracted $part.spice]
    if {![file isfile $extracted_path]} {
        bad "no build/extracted/$part.spice; run signoff extract signoff/hci_sensor.toml $part first"
    }
    set text [netlist [variant::read_text [file join $root build spice hci_sensor.spice]] \
        [variant::read_text $extracted_path] $part $devices $ports]

    set name extracted_$part
    set relative build/study/$name
    set folder [file join $root build study $name]
    file delete -force $folder
    file mkdir $folder
    variant::write_text [file join $folder hci_sensor.spice] $text
    variant::write_text [file join $folder sweep.toml] [variant::config $relative/hci_sensor.spice \
        [list [list sweep build/bench/tb_sweep.spice "tclsh bench/figures.tcl sweep"]]]

    # signoff sim exits non-zero when a row is missed, so its figures are read all the same
    set command [list signoff sim $relative/sweep.toml sweep --schematic --out $relative/sim \
        -j $jobs --corner [join $places ,]]
    cd $root
    catch {exec {*}$command 2>@1} output
    regsub {\n?child process exited abnormally$} $output {} output
    variant::write_text [file join $folder sim.txt] $output\n

    return [variant::report "$name ($part from build/extracted/$part.spice)" [variant::figures $output] $places]
}

proc extracted::main {arguments} {
    set usage "usage: tclsh bench/study/extracted_part.tcl PART ?CORNER? | netlist PART SCHEMATIC EXTRACTED"
    try {
        if {[lindex $arguments 0] eq "netlist"} {
            if {[llength $arguments] != 4} {
                bad "wrong number of arguments\n$usage"
            }
            lassign $arguments -> part schematic extracted
            lassign [table $part] devices ports
            puts -nonewline [netlist [variant::read_text $schematic] [variant::read_text $extracted] \
                $part $devices $ports]
            return 0
        }
        if {[llength $arguments] < 1 || [llength $arguments] > 2} {
            bad "wrong number of arguments\n$usage"
        }
        lassign $arguments part corner
        return [run $part $corner]
    } trap {EXTRACTED BAD_INPUT} {message} {
        puts stderr "extracted_part: error: $message"
        return 2
    } trap {VARIANT BAD_INPUT} {message} {
        puts stderr "extracted_part: error: $message"
        return 2
    }
}

if {[info exists argv0] && [file tail $argv0] eq "extracted_part.tcl"} {
    exit [extracted::main $argv]
}
