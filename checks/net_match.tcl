# Extracted-capacitance match of net pairs
# tclsh checks/net_match.tcl NETLIST NET1 NET2 ?NET3 NET4 ...? ?-limit FF?

namespace eval net_match {
    variable default_limit 0.1
    # decimal exponent of each scale suffix, relative to 1 F
    variable scales {f -15 p -12 n -9 u -6 m -3 k 3 meg 6 g 9 t 12 a -18}
    # element cards that are read but do not count
    variable ignored_elements {x m r d q}
    # dot cards that are accepted as they are
    variable known_dots {.option .options .global .end}
}

# Raise a bad-input error (exit status 2 in main).
proc net_match::bad {message} {
    return -code error -errorcode {NET_MATCH BAD_INPUT} $message
}

# Parse a SPICE capacitance value and return it in fF.
proc net_match::value_ff {text} {
    variable scales
    if {![regexp {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+))(?:[eE]([+-]?[0-9]+))?(.*)$} \
            $text -> mantissa exponent rest]} {
        bad "not a SPICE value: '$text'"
    }
    if {$exponent eq ""} {
        set exponent 0
    }
    set rest [string tolower $rest]
    set scale 0
    if {$rest ne ""} {
        if {[string match meg* $rest]} {
            set suffix meg
        } else {
            set suffix [string index $rest 0]
        }
        if {![dict exists $scales $suffix]} {
            bad "not a SPICE value: '$text'"
        }
        set scale [dict get $scales $suffix]
        set rest [string range $rest [string length $suffix] end]
    }
    if {$rest ne "" && $rest ne "f"} {
        bad "not a SPICE value: '$text'"
    }
    # Let Tcl convert the decimal text once, already shifted to fF, so that
    # "1.2f" and "1.2e-15" give the same double.
    set shift [expr {$exponent + $scale + 15}]
    if {abs($shift) > 300
            || [catch {expr {double("${mantissa}e$shift")}} ff]
            || ![string is double -strict $ff] || abs($ff) > 1e300} {
        bad "value out of range: '$text'"
    }
    return $ff
}

# Strip an inline comment: a $ at the start of the line or after whitespace.
proc net_match::strip_comment {line} {
    if {[regexp -indices {(?:^|\s)\$} $line where]} {
        set line [string range $line 0 [expr {[lindex $where 0] - 1}]]
    }
    return $line
}

# Read a netlist. Returns a list of capacitors {name node1 node2 fF}.
proc net_match::read_netlist {path} {
    variable ignored_elements
    variable known_dots
    if {![file isfile $path] || ![file readable $path]} {
        bad "cannot read netlist '$path'"
    }
    if {[catch {open $path r} chan]} {
        bad "cannot read netlist '$path': $chan"
    }
    try {
        fconfigure $chan -encoding utf-8
        set text [read $chan]
    } on error {message} {
        bad "cannot read netlist '$path': $message"
    } finally {
        close $chan
    }

    # join continuation lines onto their card: {first-line-number text}
    set cards {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [strip_comment $line]]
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

    set caps {}
    set subckts 0
    set inside 0
    set outside_caps 0
    set ended 0
    foreach card $cards {
        lassign $card number line
        set where "$path:$number"
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$ended} {
            bad "$where: card after .end: $line"
        }
        if {[string index $first 0] eq "."} {
            switch -- $first {
                .subckt {
                    if {$inside} {
                        bad "$where: nested .subckt; the netlist is not flat"
                    }
                    if {$subckts} {
                        bad "$where: second .subckt; the netlist is not flat"
                    }
                    if {[llength $words] < 2} {
                        bad "$where: .subckt with no name"
                    }
                    incr subckts
                    set inside 1
                }
                .ends {
                    if {!$inside} {
                        bad "$where: .ends with no .subckt"
                    }
                    set inside 0
                }
                default {
                    if {$first ni $known_dots} {
                        bad "$where: card not understood: $line"
                    }
                    if {$first eq ".end"} {
                        if {$inside} {
                            bad "$where: .end inside .subckt"
                        }
                        set ended 1
                    }
                }
            }
            continue
        }
        set kind [string index $first 0]
        if {$kind eq "c"} {
            if {[llength $words] != 4} {
                bad "$where: capacitor card not understood\
                     (want NAME NODE1 NODE2 VALUE): $line"
            }
            lassign $words name node1 node2 value
            if {[catch {value_ff $value} ff]} {
                bad "$where: capacitor $name: $ff"
            }
            lappend caps [list $name $node1 $node2 $ff]
            if {!$inside} {
                incr outside_caps
            }
        } elseif {$kind in $ignored_elements} {
            continue
        } else {
            bad "$where: card not understood: $line"
        }
    }
    if {$inside} {
        bad "$path: .subckt not closed by .ends (truncated netlist?)"
    }
    if {$subckts && $outside_caps} {
        bad "$path: capacitor cards outside the .subckt"
    }
    return $caps
}

# Is node a piece of net (the net itself, or NET__ and at least one more
# character)?
proc net_match::on_net {node net} {
    if {$node eq $net} {
        return 1
    }
    set prefix ${net}__
    return [expr {[string length $node] > [string length $prefix]
                  && [string equal -length [string length $prefix] $prefix $node]}]
}

# Total capacitance of a net in fF; bad input if no capacitor touches it.
proc net_match::net_total {caps net} {
    set total 0.0
    set found 0
    foreach cap $caps {
        lassign $cap name node1 node2 ff
        foreach node [list $node1 $node2] {
            if {[string first $net. $node] == 0
                    && [regexp {^\.[nrt][0-9]+$} \
                            [string range $node [string length $net] end]]} {
                bad "capacitor $name is on '$node', a resistance-extraction\
                     piece of $net named in a way this check does not\
                     understand (only ${net}__* is)"
            }
        }
        if {[on_net $node1 $net] || [on_net $node2 $net]} {
            set total [expr {$total + $ff}]
            set found 1
        }
    }
    if {!$found} {
        bad "net '$net' has no capacitor in the netlist (absent or misspelled?)"
    }
    return $total
}

# Compare nets in pairs. Returns a dict: lines (output), worst (index), pass.
proc net_match::compare {caps nets limit} {
    set lines {}
    set worst -1
    set worst_pair ""
    set worst_diff -1.0
    set pass 1
    set index 0
    foreach {a b} $nets {
        set ta [net_total $caps $a]
        set tb [net_total $caps $b]
        set diff [expr {$ta - $tb}]
        set over [expr {abs($diff) > $limit + 1e-9}]
        if {$over} {
            set pass 0
        }
        lappend lines [format "%s %.4f fF  %s %.4f fF  diff %+.4f fF  %s" \
            $a $ta $b $tb $diff [expr {$over ? "over" : "ok"}]]
        if {abs($diff) > $worst_diff} {
            set worst_diff [expr {abs($diff)}]
            set worst $index
            set worst_pair "$a/$b"
        }
        incr index
    }
    lappend lines [format "worst %s diff %.4f fF limit %.4f fF %s" \
        $worst_pair $worst_diff $limit [expr {$pass ? "PASS" : "FAIL"}]]
    return [dict create lines $lines worst $worst pass $pass]
}

# Parse the command line: returns {netlist nets limit}.
proc net_match::parse_args {arguments} {
    variable default_limit
    set usage "usage: tclsh net_match.tcl NETLIST NET1 NET2 ?NET3 NET4 ...? ?-limit FF?"
    set limit ""
    set words {}
    for {set i 0} {$i < [llength $arguments]} {incr i} {
        set word [lindex $arguments $i]
        if {$word eq "-limit"} {
            if {$limit ne ""} {
                bad "-limit given twice\n$usage"
            }
            incr i
            if {$i >= [llength $arguments]} {
                bad "-limit needs a value in fF\n$usage"
            }
            set limit [lindex $arguments $i]
            if {![regexp {^(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?$} $limit]} {
                bad "-limit is not a non-negative number of fF: '$limit'"
            }
            set limit [expr {double($limit)}]
            if {$limit > 1e300} {
                bad "-limit is out of range: '$limit'"
            }
        } elseif {[string match -* $word]} {
            bad "unknown option '$word'\n$usage"
        } else {
            lappend words $word
        }
    }
    if {$limit eq ""} {
        set limit $default_limit
    }
    if {[llength $words] < 3} {
        bad "need a netlist and at least one pair of nets\n$usage"
    }
    set nets [lrange $words 1 end]
    if {[llength $nets] % 2} {
        bad "odd number of nets ([llength $nets]); nets are compared in pairs\n$usage"
    }
    foreach {a b} $nets {
        if {$a eq $b} {
            bad "pair $a/$b compares a net with itself"
        }
    }
    return [list [lindex $words 0] $nets $limit]
}

# Run the check; prints the report and returns the exit status.
proc net_match::main {arguments} {
    try {
        lassign [parse_args $arguments] netlist nets limit
        set caps [read_netlist $netlist]
        set result [compare $caps $nets $limit]
    } trap {NET_MATCH BAD_INPUT} {message} {
        puts stderr "net_match: error: $message"
        return 2
    } on error {message options} {
        puts stderr "net_match: internal error: [dict get $options -errorinfo]"
        return 2
    }
    puts [join [dict get $result lines] \n]
    return [expr {[dict get $result pass] ? 0 : 1}]
}

if {[info exists argv0] && [file tail $argv0] eq "net_match.tcl"} {
    exit [net_match::main $argv]
}
