# Parts of a block against its flat netlist, device by device and net by net
# tclsh checks/parts.tcl BLOCK.spice PART.spice ?PART.spice ...?

namespace eval parts {
    # terminals and compared sizes of each kit device
    variable kinds {
        sky130_fd_pr__nfet_01v8 {{D G S B} {w l nf m}}
        sky130_fd_pr__pfet_01v8 {{D G S B} {w l nf m}}
        sky130_fd_pr__res_high_po_0p35 {{P M B} {l m}}
        sky130_fd_pr__cap_mim_m3_1 {{c0 c1} {w l m}}
    }
    # sizes that the netlister may leave out
    variable defaults {m 1}
}

proc parts::bad {message} {
    return -code error -errorcode {PARTS BAD_INPUT} $message
}

# Read one netlist of a single .subckt. Returns a dict: name, ports, and
# devices (name -> {model nets sizes}) in the order of the file.
proc parts::read_netlist {path} {
    if {![file isfile $path] || ![file readable $path]} {
        bad "cannot read netlist '$path'"
    }
    set chan [open $path r]
    try {
        fconfigure $chan -encoding utf-8
        set text [read $chan]
    } finally {
        close $chan
    }

    # continuation lines joined onto their card: {line-number text}
    set cards {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} {
                bad "$path:$number: continuation line with no card before it"
            }
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
            continue
        }
        lappend cards [list $number $line]
    }

    set name ""
    set ports {}
    set devices [dict create]
    set state before
    foreach card $cards {
        lassign $card number line
        set where "$path:$number"
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        switch -glob -- $state,$first {
            before,.subckt {
                if {[llength $words] < 2} {
                    bad "$where: .subckt with no name"
                }
                set name [lindex $words 1]
                set ports [lrange $words 2 end]
                if {[llength [lsort -unique $ports]] != [llength $ports]} {
                    bad "$where: a port is named twice: $line"
                }
                set state inside
            }
            inside,.ends {
                set state after
            }
            after,.end {
                set state ended
            }
            inside,x* {
                lassign [read_device $where $words] device model nets sizes
                if {[dict exists $devices $device]} {
                    bad "$where: device $device is written twice"
                }
                dict set devices $device [list $model $nets $sizes]
            }
            inside,.subckt - after,.subckt {
                bad "$where: a second .subckt; one subcircuit a file is read"
            }
            default {
                bad "$where: card not understood: $line"
            }
        }
    }
    if {$state eq "before"} {
        bad "$path: no .subckt"
    }
    if {$state eq "inside"} {
        bad "$path: .subckt $name not closed by .ends (truncated netlist?)"
    }
    if {![dict size $devices]} {
        bad "$path: .subckt $name holds no device"
    }
    return [dict create name $name ports $ports devices $devices]
}

# One device card: returns {name model nets sizes}, sizes as a dict
proc parts::read_device {where words} {
    variable kinds
    variable defaults
    set name [lindex $words 0]
    set index [lsearch -regexp [lrange $words 1 end] {=}]
    set positional [expr {$index < 0 ? [lrange $words 1 end] : [lrange $words 1 $index]}]
    set parameters [expr {$index < 0 ? {} : [lrange $words $index+1 end]}]
    set model [lindex $positional end]
    set nets [lrange $positional 0 end-1]
    if {![dict exists $kinds $model]} {
        bad "$where: $name: model '$model' is not a kit device that this check knows"
    }
    lassign [dict get $kinds $model] pins keys
    if {[llength $nets] != [llength $pins]} {
        bad "$where: $name has [llength $nets] terminals, and $model takes [llength $pins]"
    }

    set values {}
    foreach word $parameters {
        if {![regexp {^([^=]+)=(.*)$} $word -> key value]} {
            bad "$where: $name: not a parameter: '$word'"
        }
        set key [string tolower $key]
        if {[dict exists $values $key]} {
            bad "$where: $name: parameter $key given twice"
        }
        dict set values $key $value
    }
    set sizes {}
    foreach key $keys {
        if {[dict exists $values $key]} {
            set value [dict get $values $key]
        } elseif {[dict exists $defaults $key]} {
            set value [dict get $defaults $key]
        } else {
            bad "$where: $name has no $key"
        }
        if {![string is double -strict $value] || $value <= 0} {
            bad "$where: $name: $key is not a positive number: '$value'"
        }
        dict set sizes $key $value
    }
    return [list $name $model $nets $sizes]
}

proc parts::same {a b} {
    expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b))}
}

# Compare the joined parts with the block. Returns "" on a match, or the
# first difference.
proc parts::compare {block parts} {
    variable kinds

    # owner of every device
    set owner {}
    foreach part $parts {
        set part_name [dict get $part name]
        dict for {device card} [dict get $part devices] {
            if {[dict exists $owner $device]} {
                return "device $device is in both [dict get $owner $device] and $part_name"
            }
            dict set owner $device $part_name
        }
    }
    set block_devices [dict get $block devices]
    dict for {device card} $block_devices {
        if {![dict exists $owner $device]} {
            return "device $device of the block is in no part"
        }
    }
    dict for {device part_name} $owner {
        if {![dict exists $block_devices $device]} {
            return "device $device of $part_name is not in the block"
        }
    }

    set by_name {}
    foreach part $parts {
        dict set by_name [dict get $part name] $part
    }
    set block_ports [dict get $block ports]

    # The map is built device by device in the block's order, and each net
    # must keep the partner it was given first. A part's port is joined to
    # the block net of its own name, and an inner net is named part/net.
    set forward {}
    set reverse {}
    dict for {device card} $block_devices {
        lassign $card model nets sizes
        set part_name [dict get $owner $device]
        set part [dict get $by_name $part_name]
        lassign [dict get $part devices $device] part_model part_nets part_sizes
        if {$model ne $part_model} {
            return "device $device is $model in the block and $part_model in $part_name"
        }
        dict for {key value} $sizes {
            set part_value [dict get $part_sizes $key]
            if {![same $value $part_value]} {
                return "device $device has $key=$value in the block and $key=$part_value in $part_name"
            }
        }

        set part_ports [dict get $part ports]
        foreach pin [lindex [dict get $kinds $model] 0] net $nets part_net $part_nets {
            set terminal "terminal $pin of $device"
            if {$part_net in $part_ports} {
                set joined $part_net
                if {$joined ne $net} {
                    return "$terminal is on $net in the block and on port $part_net of $part_name"
                }
            } else {
                set joined $part_name/$part_net
                if {$net in $block_ports} {
                    return "$terminal is on block port $net, and on $part_net inside $part_name, which is not a port of $part_name"
                }
            }
            if {[dict exists $forward $joined] && [dict get $forward $joined] ne $net} {
                return "$terminal is on $net in the block, and on $joined, which is [dict get $forward $joined] elsewhere"
            }
            if {[dict exists $reverse $net] && [dict get $reverse $net] ne $joined} {
                set other [dict get $reverse $net]
                set other_part [lindex [split $other /] 0]
                if {$joined eq "$part_name/$net" && $other eq "$other_part/$net"} {
                    return "net $net is used inside $other_part and $part_name without a port"
                }
                if {$joined eq "$part_name/$net" && $other eq $net} {
                    return "net $net is used inside $part_name without a port, and is a port elsewhere"
                }
                if {$joined eq $net && $other eq "$other_part/$net"} {
                    return "net $net is used inside $other_part without a port, and is a port of $part_name"
                }
                return "$terminal is on $net in the block, which is $other elsewhere, and on $joined"
            }
            dict set forward $joined $net
            dict set reverse $net $joined
        }
    }
    return ""
}

proc parts::main {arguments} {
    try {
        if {[llength $arguments] < 2} {
            bad "usage: tclsh parts.tcl BLOCK.spice PART.spice ?PART.spice ...?"
        }
        set block [read_netlist [lindex $arguments 0]]
        set parts {}
        set names {}
        foreach path [lrange $arguments 1 end] {
            set part [read_netlist $path]
            if {[dict get $part name] in $names} {
                bad "$path: part [dict get $part name] is given twice"
            }
            lappend names [dict get $part name]
            lappend parts $part
        }
        set difference [compare $block $parts]
    } trap {PARTS BAD_INPUT} {message} {
        puts stderr "parts: error: $message"
        return 2
    } on error {message options} {
        puts stderr "parts: internal error: [dict get $options -errorinfo]"
        return 2
    }
    if {$difference ne ""} {
        puts "parts of [dict get $block name] FAIL: $difference"
        return 1
    }
    puts "parts of [dict get $block name] PASS: [dict size [dict get $block devices]] devices in [llength $parts] parts ([join $names { }])"
    return 0
}

if {[info exists argv0] && [file tail $argv0] eq "parts.tcl"} {
    exit [parts::main $argv]
}
