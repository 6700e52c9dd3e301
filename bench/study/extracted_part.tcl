# Sweep bench on the hci_sensor schematic with parts taken from their extracted layouts, outside CI
# tclsh bench/study/extracted_part.tcl PART[,PART...] ?CORNER? | netlist PART[,PART...] SCHEMATIC EXTRACTED[,EXTRACTED...]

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

# Positions, among the words of an element card, of its nets: for a
# subcircuit instance every word after the name but its parameters and its
# model, for a capacitor or resistor the two words after the name
proc extracted::net_places {words what} {
    set name [lindex $words 0]
    switch -glob -nocase -- $name {
        X* {
            set places [lsearch -all -not [lrange $words 1 end] *=*]
            if {[llength $places] < 2} {
                bad "card '[join $words]' of the $what netlist has no model"
            }
            return [lmap place [lrange $places 0 end-1] {expr {$place + 1}}]
        }
        C* - R* {
            if {[llength $words] < 4 || [string match *=* [join [lrange $words 1 3]]]} {
                bad "card '[join $words]' of the $what netlist is not NAME NET NET VALUE"
            }
            return {1 2}
        }
        default {
            bad "card '[join $words]' of the $what netlist is of a kind that the tool does not read"
        }
    }
}

# The body of an extracted part, its cards renamed for hci_sensor: each
# element NAME becomes NAME_PART, the nets in KEEP (ports and the
# schematic's inner nets) keep their names and every other net, one that
# the extractor named, becomes NET_PART. Continuation lines stay.
proc extracted::inline {cards part keep} {
    set keep [lmap net $keep {string tolower $net}]
    set body {}
    set names {}
    set own {}
    foreach card $cards {
        set first [string trimleft [lindex $card 0]]
        if {[string index $first 0] eq "*"} {
            lappend body $card
            continue
        }
        set words [words $card]
        if {[string index [lindex $words 0] 0] eq "."} {
            bad "card '[join $words]' inside .subckt $part of the extracted netlist is not an element"
        }
        set places [net_places $words "extracted $part"]
        set index 0
        set renamed {}
        foreach line $card {
            set lead [expr {[string index $line 0] eq "+" ? "+ " : ""}]
            set out {}
            foreach word [regexp -all -inline {\S+} [string trimleft $line +]] {
                if {$index == 0} {
                    set word ${word}_$part
                    lappend names [string tolower $word]
                } elseif {$index in $places} {
                    if {[string tolower $word] ni $keep} {
                        set word ${word}_$part
                        lappend own [string tolower $word]
                    }
                }
                lappend out $word
                incr index
            }
            lappend renamed $lead[join $out]
        }
        lappend body $renamed
    }
    return [list $body $names [lsort -unique $own]]
}

# The schematic netlist with the devices of every part taken out of
# hci_sensor and the cards of its extracted subcircuit put inline in place
# of the first of them, so that the benches reach the part's inner nets
# (g2_s, g2_r) by their names as before. Each part comes as four
# arguments: extracted text, part, devices and ports.
proc extracted::netlist {schematic args} {
    variable supplies

    # the extracted subcircuits and their ports
    set blocks {}
    set part_ports {}
    set wanted {}
    foreach {extracted part devices ports} $args {
        if {[dict exists $blocks $part]} {
            bad "part $part is listed twice"
        }
        set cards [cards $extracted extracted]
        lassign [find $cards $part extracted] start end
        if {$start < 0} {
            bad "the extracted netlist holds no .subckt $part"
        }
        set found [lsearch -all -inline -not [lrange [words [lindex $cards $start]] 2 end] *=*]
        if {$found ne $ports} {
            bad "the extracted $part has the ports {$found}, but the device table gives {$ports}"
        }
        dict set blocks $part [lrange $cards $start+1 $end-1]
        dict set part_ports $part $ports
        foreach device $devices {
            dict set wanted [string tolower $device] [list $part $device]
        }
    }

    # hci_sensor in the schematic netlist
    set cards [cards $schematic schematic]
    foreach part [dict keys $blocks] {
        if {[lindex [find $cards $part schematic] 0] >= 0} {
            bad "the schematic netlist already holds a .subckt $part"
        }
    }
    lassign [find $cards hci_sensor schematic] start end
    if {$start < 0} {
        bad "the schematic netlist holds no .subckt hci_sensor"
    }

    # take the devices of the parts out
    set hits {}
    set inner {}
    set places {}
    set kept {}
    foreach card [lrange $cards $start+1 $end-1] {
        set words [words $card]
        set name [string tolower [string range [lindex $words 0] 1 end]]
        if {[string match -nocase X* [lindex $words 0]] && [dict exists $wanted $name]} {
            lassign [dict get $wanted $name] part device
            dict incr hits $device
            dict lappend inner $part {*}[nets $words]
            if {![dict exists $places $part]} {
                dict set places $part [llength $kept]
            }
            continue
        }
        lappend kept $card
    }
    foreach {extracted part devices ports} $args {
        foreach device $devices {
            if {![dict exists $hits $device]} {
                bad "device $device of $part is not in hci_sensor"
            }
            if {[dict get $hits $device] > 1} {
                bad "device $device of $part is in hci_sensor [dict get $hits $device] times"
            }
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

    # Parts taken out together share nets (n1_s, n1_r), so the ports of the
    # other instances count as users of a port. For a net inside a part we
    # count the other parts' devices, as if the part were taken alone.
    foreach part [dict keys $places] {
        set ports [dict get $part_ports $part]
        set reached $used
        set touched $used
        foreach other [dict keys $places] {
            if {$other ne $part} {
                lappend reached {*}[lmap net [dict get $part_ports $other] {string tolower $net}]
                lappend touched {*}[lmap net [dict get $inner $other] {string tolower $net}]
            }
        }
        foreach port $ports {
            if {$port ni $supplies && [string tolower $port] ni $reached} {
                bad "port $port of $part is used by no other line of hci_sensor, so the part would leave it open"
            }
        }

        # a net inside the part must stay inside
        set lower [lmap port $ports {string tolower $port}]
        foreach net [lsort -unique [dict get $inner $part]] {
            if {[string tolower $net] ni $lower && [string tolower $net] in $touched} {
                bad "net $net is inside $part, which has no port for it, but the rest of hci_sensor uses it too"
            }
        }
    }

    # element names and nets of the rest, which the renamed cards must not meet
    set elements {}
    foreach card $kept {
        set first [lindex [words $card] 0]
        if {$first ne "" && ![string match {[*.]*} $first]} {
            lappend elements [string tolower $first]
        }
    }

    # the cards of each part, in the order of the schematic whatever the order of the parts
    set bodies {}
    foreach part [dict keys $places] {
        set ports [dict get $part_ports $part]
        set inside [lsort -unique [dict get $inner $part]]
        lassign [inline [dict get $blocks $part] $part [concat $ports $inside]] body names own
        foreach name $names {
            if {$name in $elements} {
                bad "the renamed card $name of $part meets an element of the same name in hci_sensor"
            }
        }
        foreach net $own {
            if {$net in $used} {
                bad "the renamed net $net of $part meets a net of the same name in hci_sensor"
            }
        }
        set named {}
        foreach card $body {
            set words [words $card]
            if {[string index [lindex $words 0] 0] ne "*"} {
                foreach place [net_places $words "extracted $part"] {
                    lappend named [string tolower [lindex $words $place]]
                }
            }
        }
        set unnamed [lmap net $inside {
            if {[string tolower $net] in $named} continue
            set net
        }]
        set lines [list "* $part from its extracted layout, in place of its schematic devices"]
        if {[llength $unnamed]} {
            lappend lines "* inner nets of the schematic that the extraction does not name: [join $unnamed]"
        }
        lappend lines {*}[concat {*}$body]
        dict set bodies $part $lines
    }
    foreach part [lreverse [dict keys $places]] {
        set kept [linsert $kept [dict get $places $part] [dict get $bodies $part]]
    }
    set lines [concat {*}[lrange $cards 0 $start]]
    lappend lines {*}[concat {*}$kept]
    lappend lines {*}[concat {*}[lrange $cards $end end]]
    return [join $lines \n]\n
}

# Parts of a comma-separated list, each known to the device table and named once
proc extracted::parts {list} {
    set parts {}
    foreach part [split $list ,] {
        if {$part in $parts} {
            bad "part $part is listed twice"
        }
        table $part
        lappend parts $part
    }
    if {![llength $parts]} {
        bad "no part given"
    }
    return $parts
}

proc extracted::rank {first second} {
    expr {[lsearch -exact $::hci::parts $first] - [lsearch -exact $::hci::parts $second]}
}

# The block's schematic netlist with each part's devices replaced by its
# extracted netlist from build/extracted, and the list of where each came from
proc extracted::compose {parts} {
    variable root
    set arguments {}
    set sources {}
    foreach part $parts {
        lassign [table $part] devices ports
        set extracted_path [file join $root build extracted $part.spice]
        if {![file isfile $extracted_path]} {
            bad "no build/extracted/$part.spice; run signoff extract signoff/hci_sensor.toml $part first"
        }
        lappend arguments [variant::read_text $extracted_path] $part $devices $ports
        lappend sources "$part from build/extracted/$part.spice"
    }
    set text [netlist [variant::read_text [file join $root build spice hci_sensor.spice]] {*}$arguments]
    return [list $text $sources]
}

proc extracted::run {parts corner} {
    variable root
    variable corners
    variable jobs
    if {$corner ne "" && $corner ni $corners} {
        bad "unknown corner '$corner'; the corners are $corners"
    }
    set places [expr {$corner eq "" ? $corners : [list $corner]}]

    # one folder for a set of parts, so they go in the device table's order
    set parts [lsort -command extracted::rank $parts]
    lassign [compose $parts] text sources

    set name extracted_[join $parts _]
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

    return [variant::report "$name ([join $sources {, }])" [variant::figures $output] $places]
}

proc extracted::main {arguments} {
    set usage "usage: tclsh bench/study/extracted_part.tcl PART\[,PART...\] ?CORNER?\
        | netlist PART\[,PART...\] SCHEMATIC EXTRACTED\[,EXTRACTED...\]"
    try {
        if {[lindex $arguments 0] eq "netlist"} {
            if {[llength $arguments] != 4} {
                bad "wrong number of arguments\n$usage"
            }
            lassign $arguments -> list schematic paths
            set parts [parts $list]
            set paths [split $paths ,]
            if {[llength $paths] != [llength $parts]} {
                bad "expected one extracted netlist for each of the [llength $parts] parts, in the same order, but got [llength $paths]"
            }
            set text [variant::read_text $schematic]
            set arguments {}
            foreach part $parts path $paths {
                lassign [table $part] devices ports
                lappend arguments [variant::read_text $path] $part $devices $ports
            }
            puts -nonewline [netlist $text {*}$arguments]
            return 0
        }
        if {[llength $arguments] < 1 || [llength $arguments] > 2} {
            bad "wrong number of arguments\n$usage"
        }
        lassign $arguments list corner
        return [run [parts $list] $corner]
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
