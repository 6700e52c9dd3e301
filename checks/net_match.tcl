# Extracted-capacitance match of net pairs
# tclsh checks/net_match.tcl NETLIST NET1 NET2 ?NET3 NET4 ...? ?-limit FF? ?-switch NET|NET_A/NET_B ...?
# tclsh checks/net_match.tcl NETLIST -pair KEY NET_A NET_B ... ?-budget FILE? ?-switch NET|NET_A/NET_B ...?

namespace eval net_match {
    variable default_limit 0.1
    # decimal exponent of each scale suffix, relative to 1 F
    variable scales {f -15 p -12 n -9 u -6 m -3 k 3 meg 6 g 9 t 12 a -18}
    # element cards that are read but do not count
    variable ignored_elements {x m r d q}
    # dot cards that are accepted as they are
    variable known_dots {.option .options .global .end}
    # columns of checks/capacitance_budget.txt
    variable budget_columns {net gain_tt gain_sf_cold gain_ff_hot zero_tt
        zero_sf_cold zero_ff_hot budget_ff match_ff}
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

# Text of an input file; WHAT names it in the error.
proc net_match::read_text {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        bad "cannot read $what '$path'"
    }
    if {[catch {open $path r} chan]} {
        bad "cannot read $what '$path': $chan"
    }
    try {
        fconfigure $chan -encoding utf-8
        return [read $chan]
    } on error {message} {
        bad "cannot read $what '$path': $message"
    } finally {
        close $chan
    }
}

# Read a netlist. Returns a list of capacitors {name node1 node2 fF}.
proc net_match::read_netlist {path} {
    variable ignored_elements
    variable known_dots
    set text [read_text $path netlist]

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

# Sum of the capacitors between net x and net s, pieces included; zero if
# none joins them.
proc net_match::coupling {caps x s} {
    set total 0.0
    foreach cap $caps {
        lassign $cap name node1 node2 ff
        if {([on_net $node1 $x] && [on_net $node2 $s])
                || ([on_net $node1 $s] && [on_net $node2 $x])} {
            set total [expr {$total + $ff}]
        }
    }
    return $total
}

# Parse a number of the budget file, or "" for -.
proc net_match::budget_number {text where column} {
    if {$text eq "-"} {
        return ""
    }
    if {![regexp {^[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?$} $text]
            || [catch {expr {double($text)}} value] || abs($value) > 1e300} {
        bad "$where: $column is not a number: '$text'"
    }
    return $value
}

# Read a capacitance budget. Returns a dict: net -> column -> value, with
# "" where the file has -.
proc net_match::read_budget {path} {
    variable budget_columns
    set text [read_text $path budget]

    set rows {}
    set first_lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set where "$path:$number"
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $budget_columns]} {
            bad "$where: [llength $words] columns, want [llength $budget_columns]\
                 ([join $budget_columns]): $line"
        }
        set net [lindex $words 0]
        if {[dict exists $first_lines $net]} {
            bad "$where: net '$net' listed twice (first on line\
                 [dict get $first_lines $net])"
        }
        dict set first_lines $net $number
        foreach column [lrange $budget_columns 1 end] text [lrange $words 1 end] {
            set value [budget_number $text "$where: $net" $column]
            if {$column in {budget_ff match_ff} && $value ne "" && $value < 0} {
                bad "$where: $net: $column is negative: '$text'"
            }
            dict set rows $net $column $value
        }
    }
    return $rows
}

# Look up the limit and budget of each -pair in the budget rows.
proc net_match::apply_budget {pairs rows path} {
    variable default_limit
    set result {}
    foreach pair $pairs {
        set key [dict get $pair key]
        set name "[dict get $pair a]/[dict get $pair b]"
        if {![dict exists $rows $key]} {
            bad "no row '$key' in budget '$path' (pair $name)"
        }
        set match [dict get $rows $key match_ff]
        if {$match eq ""} {
            bad "row '$key' of budget '$path' has no match_ff (pair $name)"
        }
        # a row may tighten the default limit but never loosen it
        dict set pair limit [expr {min($default_limit, $match)}]
        dict set pair budget [dict get $rows $key budget_ff]
        lappend result $pair
    }
    return $result
}

# How far over its limit a difference is, as a ratio; a zero limit makes
# any difference infinitely far.
proc net_match::severity {diff limit} {
    if {$limit > 0} {
        return [expr {abs($diff) / $limit}]
    }
    return [expr {abs($diff) > 0 ? Inf : 0.0}]
}

# Compare each pair, and the coupling of each pair to each switching net.
# pairs holds dicts {a b limit labelled ?budget?}; switches holds {SA SB},
# SB empty for a shared net. Returns a dict: lines (output), worst (name),
# pass.
proc net_match::compare {caps pairs switches} {
    foreach switch $switches {
        foreach net $switch {
            if {$net ne ""} {
                net_total $caps $net
            }
        }
    }

    set lines {}
    set worst ""
    set worst_diff -1.0
    set worst_limit 0.0
    set worst_severity -1.0
    set pass 1
    foreach pair $pairs {
        set a [dict get $pair a]
        set b [dict get $pair b]
        set limit [dict get $pair limit]
        set ta [net_total $caps $a]
        set tb [net_total $caps $b]

        # the pair, then each coupling
        set checks [list [list $a $ta $b $tb "$a/$b" [dict get $pair labelled]]]
        foreach switch $switches {
            lassign $switch sa sb
            if {$sa in [list $a $b] || $sb in [list $a $b]} {
                continue
            }
            if {$sb eq ""} {
                set sb $sa
            }
            set twins [list [list $sa $sb]]
            if {$sb ne $sa} {
                lappend twins [list $sb $sa]
            }
            foreach twin $twins {
                lassign $twin to_a to_b
                set name_a $a-$to_a
                set name_b $b-$to_b
                lappend checks [list $name_a [coupling $caps $a $to_a] \
                    $name_b [coupling $caps $b $to_b] $name_a/$name_b 1]
            }
        }

        foreach check $checks {
            lassign $check name_a value_a name_b value_b name labelled
            set diff [expr {$value_a - $value_b}]
            set over [expr {abs($diff) > $limit + 1e-9}]
            if {$over} {
                set pass 0
            }
            set verdict [expr {$over ? "over" : "ok"}]
            if {$labelled} {
                lappend lines [format "%s %.4f fF  %s %.4f fF  diff %+.4f fF  limit %.4f fF  %s" \
                    $name_a $value_a $name_b $value_b $diff $limit $verdict]
            } else {
                lappend lines [format "%s %.4f fF  %s %.4f fF  diff %+.4f fF  %s" \
                    $name_a $value_a $name_b $value_b $diff $verdict]
            }

            # ties go to the larger difference, so that with one limit for
            # every comparison the worst is the largest difference
            set severity [severity $diff $limit]
            if {$severity > $worst_severity
                    || ($severity == $worst_severity && abs($diff) > $worst_diff)} {
                set worst_severity $severity
                set worst_diff [expr {abs($diff)}]
                set worst_limit $limit
                set worst $name
            }
        }

        # budget figures and the coupling between the twins, not judged
        # here, since a twin coupling is the same number seen from both nets
        if {[dict exists $pair budget]} {
            lappend lines [format "%s-%s %.4f fF  between the twins" $a $b [coupling $caps $a $b]]
            set budget [dict get $pair budget]
            foreach net [list $a $b] total [list $ta $tb] {
                if {$budget eq ""} {
                    lappend lines [format "%s %.4f fF  budget none" $net $total]
                } else {
                    lappend lines [format "%s %.4f fF  budget %.4f fF  %s" \
                        $net $total $budget \
                        [expr {$total > $budget + 1e-9 ? "over" : "within"}]]
                }
            }
        }
    }
    lappend lines [format "worst %s diff %.4f fF limit %.4f fF %s" \
        $worst $worst_diff $worst_limit [expr {$pass ? "PASS" : "FAIL"}]]
    return [dict create lines $lines worst $worst pass $pass]
}

# Parse a -limit value in fF.
proc net_match::parse_limit {text} {
    if {![regexp {^(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?$} $text]} {
        bad "-limit is not a non-negative number of fF: '$text'"
    }
    set limit [expr {double($text)}]
    if {$limit > 1e300} {
        bad "-limit is out of range: '$text'"
    }
    return $limit
}

# Parse the command line. Returns a dict: netlist, pairs (dicts {a b key
# limit labelled}), budget (file or ""), switches ({SA SB}, SB "" for a
# shared net).
proc net_match::parse_args {arguments} {
    variable default_limit
    set usage [join {
        "usage: tclsh net_match.tcl NETLIST NET1 NET2 ?NET3 NET4 ...? ?-limit FF? ?-switch NET|NET_A/NET_B ...?"
        "       tclsh net_match.tcl NETLIST -pair KEY NET_A NET_B ?-pair ...?"
        "           ?-budget FILE | -limit FF? ?-switch NET|NET_A/NET_B ...?"
        "       tclsh net_match.tcl NETLIST -budget FILE -net NET ?-net ...? ?-pair ...?"
        "Each pair, and the coupling of its two nets to each switching net, must"
        "match within the pair's limit: -limit (0.1 fF if not given), or with"
        "-budget the smaller of 0.1 fF and match_ff of KEY. With -budget each net"
        "of a pair is also printed against budget_ff of KEY, as within or over."
        "That line is a figure only and does not change the exit status, because"
        "the budget is judged by simulation of the extracted netlist."
        "Each -net is printed against budget_ff of its own row, a figure as well."
    } \n]
    set limit ""
    set budget ""
    set pairs {}
    set singles {}
    set switches {}
    set switch_nets {}
    set words {}
    for {set i 0} {$i < [llength $arguments]} {incr i} {
        set word [lindex $arguments $i]
        switch -- $word {
            -limit {
                if {$limit ne ""} {
                    bad "-limit given twice\n$usage"
                }
                incr i
                if {$i >= [llength $arguments]} {
                    bad "-limit needs a value in fF\n$usage"
                }
                set limit [parse_limit [lindex $arguments $i]]
            }
            -budget {
                if {$budget ne ""} {
                    bad "-budget given twice\n$usage"
                }
                incr i
                set budget [lindex $arguments $i]
                if {$i >= [llength $arguments] || $budget eq ""} {
                    bad "-budget needs a file\n$usage"
                }
            }
            -pair {
                set fields [lrange $arguments $i+1 $i+3]
                if {[llength $fields] != 3 || [lsearch -glob $fields -*] >= 0
                        || "" in $fields} {
                    bad "-pair needs KEY NET_A NET_B\n$usage"
                }
                lassign $fields key a b
                if {$a eq $b} {
                    bad "pair $a/$b compares a net with itself"
                }
                lappend pairs [dict create a $a b $b key $key]
                incr i 3
            }
            -net {
                incr i
                set net [lindex $arguments $i]
                if {$i >= [llength $arguments] || $net eq "" || [string match -* $net]} {
                    bad "-net needs a net\n$usage"
                }
                if {$net in $singles} {
                    bad "-net $net given twice"
                }
                lappend singles $net
            }
            -switch {
                incr i
                if {$i >= [llength $arguments]} {
                    bad "-switch needs NET or NET_A/NET_B\n$usage"
                }
                set nets [split [lindex $arguments $i] /]
                if {[llength $nets] > 2 || "" in $nets
                        || [string match -* [lindex $nets 0]]
                        || ([llength $nets] == 2 && [lindex $nets 0] eq [lindex $nets 1])} {
                    bad "-switch needs NET or NET_A/NET_B, two different nets:\
                         '[lindex $arguments $i]'\n$usage"
                }
                foreach net $nets {
                    if {$net in $switch_nets} {
                        bad "switching net '$net' given twice"
                    }
                    lappend switch_nets $net
                }
                lassign $nets sa sb
                lappend switches [list $sa $sb]
            }
            default {
                if {[string match -* $word]} {
                    bad "unknown option '$word'\n$usage"
                }
                lappend words $word
            }
        }
    }

    if {![llength $words]} {
        bad "need a netlist\n$usage"
    }
    set netlist [lindex $words 0]
    set nets [lrange $words 1 end]
    set labelled [expr {[llength $pairs] > 0}]
    if {$labelled} {
        if {[llength $nets]} {
            bad "nets given both with -pair and after the netlist\
                 ([join $nets]); use one form\n$usage"
        }
    } elseif {[llength $singles] && ![llength $nets]} {
        if {$budget eq ""} {
            bad "-net needs -budget, whose row of the net's name gives its budget\n$usage"
        }
    } else {
        if {$budget ne ""} {
            bad "-budget needs -pair, whose KEY names the budget row\n$usage"
        }
        if {![llength $nets]} {
            bad "need a netlist and at least one pair of nets\n$usage"
        }
        if {[llength $nets] % 2} {
            bad "odd number of nets ([llength $nets]); nets are compared in pairs\n$usage"
        }
        foreach {a b} $nets {
            if {$a eq $b} {
                bad "pair $a/$b compares a net with itself"
            }
            lappend pairs [dict create a $a b $b key ""]
        }
    }
    if {$budget ne "" && $limit ne ""} {
        bad "-limit and -budget both set the limit; give one\n$usage"
    }

    # pairs given after the netlist keep their short line, with no limit,
    # for the scripts that read it
    if {$limit eq ""} {
        set limit $default_limit
    }
    set pairs [lmap pair $pairs {
        dict set pair limit $limit
        dict set pair labelled $labelled
    }]
    if {[llength $singles] && $budget eq ""} {
        bad "-net needs -budget, whose row of the net's name gives its budget\n$usage"
    }
    return [dict create netlist $netlist pairs $pairs budget $budget \
        switches $switches singles $singles]
}

# Lines of single nets against budget_ff of their own rows, figures only
proc net_match::single_lines {caps nets rows path} {
    set lines {}
    foreach net $nets {
        if {![dict exists $rows $net]} {
            bad "no row '$net' in budget '$path' (-net $net)"
        }
        set total [net_total $caps $net]
        set budget [dict get $rows $net budget_ff]
        if {$budget eq ""} {
            lappend lines [format "%s %.4f fF  budget none" $net $total]
        } else {
            lappend lines [format "%s %.4f fF  budget %.4f fF  %s" $net $total $budget \
                [expr {$total > $budget + 1e-9 ? "over" : "within"}]]
        }
    }
    return $lines
}

# Run the check; prints the report and returns the exit status.
proc net_match::main {arguments} {
    try {
        set request [parse_args $arguments]
        set pairs [dict get $request pairs]
        set budget [dict get $request budget]
        set rows {}
        if {$budget ne ""} {
            set rows [read_budget $budget]
            set pairs [apply_budget $pairs $rows $budget]
        }
        set caps [read_netlist [dict get $request netlist]]
        set singles [single_lines $caps [dict get $request singles] $rows $budget]
        if {[llength $pairs]} {
            set result [compare $caps $pairs [dict get $request switches]]
            dict set result lines [concat $singles [dict get $result lines]]
        } else {
            set result [dict create pass 1 lines [concat $singles \
                [list "nets printed against the budget, figures only"]]]
        }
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
