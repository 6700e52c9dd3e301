# Tests of checks/net_match.tcl. The netlists are in tests/cases/net_match/,
# each with its expected totals worked by hand in its header comment.

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] checks net_match.tcl]
set cases [file join $here cases net_match]
source $script

# Run the check as a subprocess; returns {exit-status output}.
proc run {args} {
    global script
    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$args << "" 2>@1} \
            output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        # exec adds this line of its own after a non-zero exit
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

proc case {name} {
    global cases
    return [file join $cases $name.spice]
}

proc last_line {output} {
    return [lindex [split [string trimright $output \n] \n] end]
}

# the total of one net, rounded to 0.1 aF for comparison
proc total {name net} {
    set caps [net_match::read_netlist [case $name]]
    return [format %.4f [net_match::net_total $caps $net]]
}

# --- the limit -------------------------------------------------------------

test net_match-1.1 {a pair 0.11 fF apart fails with exit 1} -body {
    lassign [run [case pair_011] OUTA OUTB] status output
    list $status [last_line $output]
} -result {1 {worst OUTA/OUTB diff 0.1100 fF limit 0.1000 fF FAIL}}

test net_match-1.2 {a pair 0.09 fF apart passes with exit 0} -body {
    lassign [run [case pair_009] OUTA OUTB] status output
    list $status [last_line $output]
} -result {0 {worst OUTA/OUTB diff 0.0900 fF limit 0.1000 fF PASS}}

test net_match-1.3 {the pair line gives both totals and the signed difference} -body {
    lassign [run [case pair_011] OUTA OUTB] status output
    lindex [split $output \n] 0
} -result {OUTA 2.0600 fF  OUTB 1.9500 fF  diff +0.1100 fF  over}

test net_match-1.4 {a pair exactly on the limit passes} -body {
    lassign [run [case pair_010] OUTA OUTB] status output
    list $status [last_line $output]
} -result {0 {worst OUTA/OUTB diff 0.1000 fF limit 0.1000 fF PASS}}

test net_match-1.5 {-limit sets the limit} -body {
    lassign [run [case pair_011] OUTA OUTB -limit 0.12] status output
    list $status [last_line $output]
} -result {0 {worst OUTA/OUTB diff 0.1100 fF limit 0.1200 fF PASS}}

test net_match-1.6 {-limit may come before the nets} -body {
    lassign [run [case pair_009] -limit 0.05 OUTA OUTB] status output
    list $status [last_line $output]
} -result {1 {worst OUTA/OUTB diff 0.0900 fF limit 0.0500 fF FAIL}}

test net_match-1.7 {the order of the two nets flips only the sign} -body {
    lassign [run [case pair_011] OUTB OUTA] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {OUTB 1.9500 fF  OUTA 2.0600 fF  diff -0.1100 fF  over}}

# --- two pairs ---------------------------------------------------------------

test net_match-2.1 {the worse pair is reported when it comes last} -body {
    lassign [run [case two_pairs] A B C D] status output
    list $status [split [string trimright $output \n] \n]
} -result {1 {{A 1.2500 fF  B 1.2000 fF  diff +0.0500 fF  ok} {C 2.0000 fF  D 2.3000 fF  diff -0.3000 fF  over} {worst C/D diff 0.3000 fF limit 0.1000 fF FAIL}}}

test net_match-2.2 {the worse pair is reported when it comes first} -body {
    lassign [run [case two_pairs] C D A B] status output
    list $status [split [string trimright $output \n] \n]
} -result {1 {{C 2.0000 fF  D 2.3000 fF  diff -0.3000 fF  over} {A 1.2500 fF  B 1.2000 fF  diff +0.0500 fF  ok} {worst C/D diff 0.3000 fF limit 0.1000 fF FAIL}}}

test net_match-2.3 {with both pairs within the limit the worse is still named} -body {
    set result {}
    foreach order {{A B C D} {C D A B}} {
        lassign [run [case two_pairs] {*}$order -limit 0.5] status output
        lappend result $status [last_line $output]
    }
    set result
} -result {0 {worst C/D diff 0.3000 fF limit 0.5000 fF PASS} 0 {worst C/D diff 0.3000 fF limit 0.5000 fF PASS}}

test net_match-2.4 {one pair over the limit fails the run} -body {
    lassign [run [case two_pairs] A B C D -limit 0.2] status output
    list $status [last_line $output]
} -result {1 {worst C/D diff 0.3000 fF limit 0.2000 fF FAIL}}

# --- bad input: exit 2, never a pass ------------------------------------------

test net_match-3.1 {a net absent from the netlist is bad input} -body {
    lassign [run [case pair_009] OUTA OUTC] status output
    list $status [string match "*net 'OUTC' has no capacitor*" $output]
} -result {2 1}

test net_match-3.2 {a missing file is bad input} -body {
    lassign [run [file join $cases no_such_file.spice] OUTA OUTB] status output
    list $status [string match "*cannot read netlist*" $output]
} -result {2 1}

test net_match-3.3 {a directory is not a netlist} -body {
    lindex [run $cases OUTA OUTB] 0
} -result 2

test net_match-3.4 {a capacitor with a garbled value is bad input} -body {
    lassign [run [case garbled_value] OUTA OUTB] status output
    list $status [string match "*garbled_value.spice:4: capacitor C1*1.5x*" $output]
} -result {2 1}

test net_match-3.5 {a parameter after the value (m=2) is bad input} -body {
    lassign [run [case garbled_param] OUTA OUTB] status output
    list $status [string match "*garbled_param.spice:4: capacitor card not understood*" $output]
} -result {2 1}

test net_match-3.6 {a capacitor with a node missing is bad input} -body {
    lindex [run [case garbled_nodes] OUTA OUTB] 0
} -result 2

test net_match-3.7 {**FLOATING after the value without a $ is bad input} -body {
    lindex [run [case garbled_floating] OUTA OUTB] 0
} -result 2

test net_match-3.8 {an unknown element card is bad input} -body {
    lassign [run [case unknown_card] OUTA OUTB] status output
    list $status [string match "*unknown_card.spice:5: card not understood: L0*" $output]
} -result {2 1}

test net_match-3.9 {an unknown dot card is bad input} -body {
    lassign [run [case unknown_dot] OUTA OUTB] status output
    list $status [string match "*card not understood: .include*" $output]
} -result {2 1}

test net_match-3.10 {a continuation line with no card before it is bad input} -body {
    lassign [run [case orphan_plus] OUTA OUTB] status output
    list $status [string match "*orphan_plus.spice:1: continuation line*" $output]
} -result {2 1}

test net_match-3.11 {an unclosed .subckt (a cut-short file) is bad input} -body {
    lassign [run [case truncated] OUTA OUTB] status output
    list $status [string match "*.subckt not closed*" $output]
} -result {2 1}

test net_match-3.12 {a netlist with two subcircuits is not flat} -body {
    lassign [run [case two_subckts] OUTA OUTB] status output
    list $status [string match "*second .subckt*" $output]
} -result {2 1}

test net_match-3.13 {a card after .end is bad input} -body {
    lassign [run [case after_end] OUTA OUTB] status output
    list $status [string match "*after_end.spice:7: card after .end*" $output]
} -result {2 1}

test net_match-3.14 {an odd number of nets is bad input} -body {
    lassign [run [case two_pairs] A B C] status output
    list $status [string match "*odd number of nets*" $output]
} -result {2 1}

test net_match-3.15 {a non-numeric limit is bad input} -body {
    set result {}
    foreach limit {abc 0.1f -0.1 {} Inf NaN 1e999} {
        lappend result [lindex [run [case pair_009] OUTA OUTB -limit $limit] 0]
    }
    set result
} -result {2 2 2 2 2 2 2}

test net_match-3.16 {-limit with no value, twice, or an unknown option} -body {
    list [lindex [run [case pair_009] OUTA OUTB -limit] 0] \
        [lindex [run [case pair_009] OUTA OUTB -limit 1 -limit 2] 0] \
        [lindex [run [case pair_009] OUTA OUTB -lmit 1] 0]
} -result {2 2 2}

test net_match-3.17 {no nets, or no arguments at all} -body {
    list [lindex [run [case pair_009]] 0] [lindex [run] 0]
} -result {2 2}

test net_match-3.18 {a net compared with itself is bad input} -body {
    lindex [run [case pair_009] OUTA OUTA] 0
} -result 2

test net_match-3.19 {pieces named as Magic 8.3 extresist does (A.t0) are bad input} -body {
    lassign [run [case magic_pieces] A B] status output
    list $status [string match "*'A.t0'*" $output]
} -result {2 1}

test net_match-3.20 {an absent net is bad input even when the other pair fails} -body {
    lindex [run [case two_pairs] C D A Z] 0
} -result 2

# --- values ------------------------------------------------------------------

test net_match-4.1 {suffix forms agree with the hand sum in suffixes.spice} -body {
    list [total suffixes N] [total suffixes M]
} -result {1.5000 1.5000}

test net_match-4.2 {suffix forms agree through the command line} -body {
    lassign [run [case suffixes] N M -limit 0] status output
    list $status [split [string trimright $output \n] \n]
} -result {0 {{N 1.5000 fF  M 1.5000 fF  diff +0.0000 fF  ok} {worst N/M diff 0.0000 fF limit 0.0000 fF PASS}}}

test net_match-4.3 {1.2 fF written four ways is the same double} -body {
    lmap v {1.2f 1.2fF 1.2e-15 0.0012p 1.2F 1200a 0.0000012n} {
        expr {[net_match::value_ff $v] == 1.2}
    }
} -result {1 1 1 1 1 1 1}

test net_match-4.4 {every scale suffix, in fF} -body {
    lmap v {1a 1f 1p 1n 1u 1m 1 1k 1meg 1g 1t 1MEG 1Meg 1M 1K 1megF} {
        format %g [net_match::value_ff $v]
    }
} -result {0.001 1 1000 1e+06 1e+09 1e+12 1e+15 1e+18 1e+21 1e+24 1e+27 1e+21 1e+21 1e+12 1e+18 1e+21}

test net_match-4.5 {signs, exponents and bare decimals} -body {
    lmap v {.5f 5.f +2f -2f 2E-15 2e+0f 1e3f 0 0.0f} {
        format %g [net_match::value_ff $v]
    }
} -result {0.5 5 2 -2 2 2 1000 0 0}

test net_match-4.6 {values that are not SPICE values} -body {
    lmap v {1.2x 1.2pp 1.2fFF f . 1e 1..2 1.2.3 0x10 1,2 1.2mil Inf NaN 1e-400 9e300 {}} {
        catch {net_match::value_ff $v}
    }
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test net_match-4.7 {a bad value raises the bad-input error code} -body {
    catch {net_match::value_ff 1.2x} message options
    list [dict get $options -errorcode] $message
} -result {{NET_MATCH BAD_INPUT} {not a SPICE value: '1.2x'}}

# --- pieces and syntax ---------------------------------------------------------

test net_match-5.1 {NET__n pieces are summed, a piece-to-piece capacitor once} -body {
    list [total pieces OUTA] [total pieces OUTB]
} -result {1.2000 1.2000}

test net_match-5.2 {pieces are summed through the command line} -body {
    lassign [run [case pieces] OUTA OUTB -limit 0] status output
    list $status [last_line $output]
} -result {0 {worst OUTA/OUTB diff 0.0000 fF limit 0.0000 fF PASS}}

test net_match-5.3 {what is and is not a piece of a net} -body {
    lmap node {OUTA OUTA__1 OUTA__12 OUTA__label0xt0 OUTA__x OUTAB OUTA_1 OUTA__ outa XOUTA__1 OUTA.t0} {
        net_match::on_net $node OUTA
    }
} -result {1 1 1 1 1 0 0 0 0 0 0}

test net_match-5.4 {a piece can be asked for by its own name} -body {
    total pieces OUTA__12
} -result 0.2000

test net_match-5.5 {comments, continuations, $ comments, X M R D Q and dot cards} -body {
    list [total syntax A] [total syntax B] [total syntax a] [total syntax G]
} -result {1.7500 1.7500 7.0000 0.0000}

test net_match-5.6 {the syntax case passes through the command line} -body {
    lassign [run [case syntax] A B -limit 0] status output
    list $status [last_line $output]
} -result {0 {worst A/B diff 0.0000 fF limit 0.0000 fF PASS}}

test net_match-5.7 {a netlist with no .subckt is read at the top level} -body {
    lassign [run [case toplevel] A B] status output
    list $status [split [string trimright $output \n] \n]
} -result {0 {{A 1.1000 fF  B 1.0500 fF  diff +0.0500 fF  ok} {worst A/B diff 0.0500 fF limit 0.1000 fF PASS}}}

test net_match-5.8 {read_netlist returns one entry per capacitor card} -body {
    llength [net_match::read_netlist [case pair_011]]
} -result 6

test net_match-5.9 {CRLF line ends are read as well} -setup {
    set chan [file tempfile crlf .spice]
    fconfigure $chan -translation crlf
    puts $chan ".subckt crlf A B\nC0 A 0 1.0f\nC1 B 0 1.05f\n.ends"
    close $chan
} -body {
    lassign [run $crlf A B] status output
    list $status [last_line $output]
} -cleanup {
    file delete $crlf
} -result {0 {worst A/B diff 0.0500 fF limit 0.1000 fF PASS}}

test net_match-5.10 {an empty netlist has no nets} -setup {
    close [file tempfile empty .spice]
} -body {
    lindex [run $empty A B] 0
} -cleanup {
    file delete $empty
} -result 2

test net_match-5.11 {an rc netlist with every capacitor on a NET__label piece} -body {
    list [total form_rc A] [total form_rc S] [total form_rc D]
} -result {20.5700 0.2200 0.2000}

test net_match-5.12 {the rc and c netlists of one layout agree} -body {
    set result {}
    foreach name {form_rc form_c} {
        lassign [run [case $name] S D A S -limit 0.01] status output
        lappend result $status {*}[lrange [split [string trimright $output \n] \n] 0 1]
    }
    set result
} -result {1 {S 0.2200 fF  D 0.2000 fF  diff +0.0200 fF  over} {A 20.5700 fF  S 0.2200 fF  diff +20.3500 fF  over} 1 {S 0.2200 fF  D 0.2000 fF  diff +0.0200 fF  over} {A 20.5700 fF  S 0.2200 fF  diff +20.3500 fF  over}}

cleanupTests
