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

proc budget {name} {
    global cases
    return [file join $cases $name.txt]
}

proc lines {output} {
    return [split [string trimright $output \n] \n]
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

# --- pairs against the budget ----------------------------------------------

test net_match-6.1 {a pair 0.0022 fF apart fails on the 0.0021 fF of its row} -body {
    lassign [run [case pair_budget] -budget [budget budget] -pair g2 P_S P_R] status output
    list $status [lindex [lines $output] 0] [last_line $output]
} -result {1 {P_S 0.2500 fF  P_R 0.2478 fF  diff +0.0022 fF  limit 0.0021 fF  over} {worst P_S/P_R diff 0.0022 fF limit 0.0021 fF FAIL}}

test net_match-6.2 {a pair 0.0020 fF apart passes on the 0.0021 fF of its row} -body {
    lassign [run [case pair_budget] -budget [budget budget] -pair g2 Q_S Q_R] status output
    list $status [lindex [lines $output] 0] [last_line $output]
} -result {0 {Q_S 0.2500 fF  Q_R 0.2520 fF  diff -0.0020 fF  limit 0.0021 fF  ok} {worst Q_S/Q_R diff 0.0020 fF limit 0.0021 fF PASS}}

test net_match-6.3 {a match_ff above 0.1 fF is capped at 0.1 fF} -body {
    set result {}
    foreach name {pair_011 pair_009} {
        lassign [run [case $name] -budget [budget budget] -pair wide OUTA OUTB] status output
        lappend result $status [last_line $output]
    }
    set result
} -result {1 {worst OUTA/OUTB diff 0.1100 fF limit 0.1000 fF FAIL} 0 {worst OUTA/OUTB diff 0.0900 fF limit 0.1000 fF PASS}}

test net_match-6.4 {without -budget a -pair takes -limit, or 0.1 fF} -body {
    set result {}
    foreach limit {{-limit 0.0021} {}} {
        lassign [run [case pair_budget] -pair g2 P_S P_R {*}$limit] status output
        lappend result $status [last_line $output]
    }
    set result
} -result {1 {worst P_S/P_R diff 0.0022 fF limit 0.0021 fF FAIL} 0 {worst P_S/P_R diff 0.0022 fF limit 0.1000 fF PASS}}

test net_match-6.5 {each net is printed against budget_ff, within or over} -body {
    lassign [run [case pair_011] -budget [budget budget] -pair wide OUTA OUTB] status output
    list $status [lines $output]
} -result {1 {{OUTA 2.0600 fF  OUTB 1.9500 fF  diff +0.1100 fF  limit 0.1000 fF  over} {OUTA-OUTB 0.2000 fF  between the twins} {OUTA 2.0600 fF  budget 2.0000 fF  over} {OUTB 1.9500 fF  budget 2.0000 fF  within} {worst OUTA/OUTB diff 0.1100 fF limit 0.1000 fF FAIL}}}

test net_match-6.6 {a net over its budget_ff does not fail the run} -body {
    lassign [run [case pair_009] -budget [budget budget] -pair wide OUTA OUTB] status output
    list $status [lines $output]
} -result {0 {{OUTA 2.0400 fF  OUTB 1.9500 fF  diff +0.0900 fF  limit 0.1000 fF  ok} {OUTA-OUTB 0.2000 fF  between the twins} {OUTA 2.0400 fF  budget 2.0000 fF  over} {OUTB 1.9500 fF  budget 2.0000 fF  within} {worst OUTA/OUTB diff 0.0900 fF limit 0.1000 fF PASS}}}

test net_match-6.7 {a row with - as budget_ff prints budget none} -body {
    lassign [run [case pair_budget] -budget [budget budget] -pair loose L_S L_R] status output
    list $status [lines $output]
} -result {0 {{L_S 0.5400 fF  L_R 0.5000 fF  diff +0.0400 fF  limit 0.0500 fF  ok} {L_S-L_R 0.0000 fF  between the twins} {L_S 0.5400 fF  budget none} {L_R 0.5000 fF  budget none} {worst L_S/L_R diff 0.0400 fF limit 0.0500 fF PASS}}}

test net_match-6.8 {read_budget keeps - as empty} -body {
    set rows [net_match::read_budget [budget budget]]
    list [dict keys $rows] [dict get $rows loose budget_ff] [dict get $rows vtl match_ff] \
        [dict get $rows g2 match_ff] [dict get $rows loose gain_ff_hot]
} -result {{g2 wide loose vtl} {} {} 0.0021 2.5e-6}

# --- coupling to switching nets ------------------------------------------------

test net_match-7.1 {a coupling to a shared net 0.0022 fF apart fails} -body {
    lassign [run [case coupling_shared] -budget [budget budget] -pair g2 P_S P_R \
        -switch CLK] status output
    list $status [lrange [lines $output] 0 1] [last_line $output]
} -result {1 {{P_S 0.2500 fF  P_R 0.2510 fF  diff -0.0010 fF  limit 0.0021 fF  ok} {P_S-CLK 0.0500 fF  P_R-CLK 0.0478 fF  diff +0.0022 fF  limit 0.0021 fF  over}} {worst P_S-CLK/P_R-CLK diff 0.0022 fF limit 0.0021 fF FAIL}}

test net_match-7.2 {a coupling to a shared net 0.0020 fF apart passes, pieces included} -body {
    lassign [run [case coupling_shared] -budget [budget budget] -pair g2 Q_S Q_R \
        -switch CLK] status output
    list $status [lindex [lines $output] 1] [last_line $output]
} -result {0 {Q_S-CLK 0.0500 fF  Q_R-CLK 0.0480 fF  diff +0.0020 fF  limit 0.0021 fF  ok} {worst Q_S-CLK/Q_R-CLK diff 0.0020 fF limit 0.0021 fF PASS}}

test net_match-7.3 {coupling counts pieces on both sides and nothing else} -body {
    set caps [net_match::read_netlist [case coupling_shared]]
    lmap {x s} {Q_S CLK Q_R CLK CLK Q_R Q_S CLKB Z_S CLK Q_SX CLK} {
        format %.4f [net_match::coupling $caps $x $s]
    }
} -result {0.0500 0.0480 0.0480 0.5000 0.0000 1.0000}

test net_match-7.4 {twin nets: the direct coupling 0.0022 fF apart fails} -body {
    lassign [run [case coupling_twin] -budget [budget budget] -pair g2 D_S D_R \
        -switch SW_S/SW_R] status output
    list $status [lrange [lines $output] 1 2] [last_line $output]
} -result {1 {{D_S-SW_S 0.0300 fF  D_R-SW_R 0.0278 fF  diff +0.0022 fF  limit 0.0021 fF  over} {D_S-SW_R 0.0100 fF  D_R-SW_S 0.0100 fF  diff +0.0000 fF  limit 0.0021 fF  ok}} {worst D_S-SW_S/D_R-SW_R diff 0.0022 fF limit 0.0021 fF FAIL}}

test net_match-7.5 {twin nets: the direct coupling 0.0020 fF apart passes} -body {
    lassign [run [case coupling_twin] -budget [budget budget] -pair g2 E_S E_R \
        -switch SW_S/SW_R] status output
    list $status [lrange [lines $output] 1 2] [last_line $output]
} -result {0 {{E_S-SW_S 0.0300 fF  E_R-SW_R 0.0280 fF  diff +0.0020 fF  limit 0.0021 fF  ok} {E_S-SW_R 0.0100 fF  E_R-SW_S 0.0100 fF  diff +0.0000 fF  limit 0.0021 fF  ok}} {worst E_S-SW_S/E_R-SW_R diff 0.0020 fF limit 0.0021 fF PASS}}

test net_match-7.6 {twin nets: the crossed coupling 0.0022 fF apart fails} -body {
    lassign [run [case coupling_twin] -budget [budget budget] -pair g2 X_S X_R \
        -switch SW_S/SW_R] status output
    list $status [lrange [lines $output] 1 2] [last_line $output]
} -result {1 {{X_S-SW_S 0.0300 fF  X_R-SW_R 0.0300 fF  diff +0.0000 fF  limit 0.0021 fF  ok} {X_S-SW_R 0.0100 fF  X_R-SW_S 0.0122 fF  diff -0.0022 fF  limit 0.0021 fF  over}} {worst X_S-SW_R/X_R-SW_S diff 0.0022 fF limit 0.0021 fF FAIL}}

test net_match-7.7 {twin nets: the crossed coupling 0.0020 fF apart passes} -body {
    lassign [run [case coupling_twin] -budget [budget budget] -pair g2 Y_S Y_R \
        -switch SW_S/SW_R] status output
    list $status [lrange [lines $output] 1 2] [last_line $output]
} -result {0 {{Y_S-SW_S 0.0300 fF  Y_R-SW_R 0.0300 fF  diff +0.0000 fF  limit 0.0021 fF  ok} {Y_S-SW_R 0.0100 fF  Y_R-SW_S 0.0120 fF  diff -0.0020 fF  limit 0.0021 fF  ok}} {worst Y_S-SW_R/Y_R-SW_S diff 0.0020 fF limit 0.0021 fF PASS}}

test net_match-7.8 {no coupling at all between two nets that exist is zero} -body {
    lassign [run [case coupling_shared] -budget [budget budget] -pair g2 Z_S Z_R \
        -switch CLK] status output
    list $status [lindex [lines $output] 1]
} -result {0 {Z_S-CLK 0.0000 fF  Z_R-CLK 0.0000 fF  diff +0.0000 fF  limit 0.0021 fF  ok}}

test net_match-7.9 {a switching net that is one of the pair's own nets is skipped} -body {
    set result {}
    foreach arguments {{-pair g2 SW_S SW_R -switch SW_S/SW_R} {-pair g2 D_S D_R -switch D_R}} {
        lassign [run [case coupling_twin] -budget [budget budget] {*}$arguments] status output
        lappend result $status [lines $output]
    }
    set result
} -result {0 {{SW_S 1.1642 fF  SW_R 1.1632 fF  diff +0.0010 fF  limit 0.0021 fF  ok} {SW_S-SW_R 0.0000 fF  between the twins} {SW_S 1.1642 fF  budget 0.2560 fF  over} {SW_R 1.1632 fF  budget 0.2560 fF  over} {worst SW_S/SW_R diff 0.0010 fF limit 0.0021 fF PASS}} 0 {{D_S 0.2400 fF  D_R 0.2410 fF  diff -0.0010 fF  limit 0.0021 fF  ok} {D_S-D_R 0.0000 fF  between the twins} {D_S 0.2400 fF  budget 0.2560 fF  within} {D_R 0.2410 fF  budget 0.2560 fF  within} {worst D_S/D_R diff 0.0010 fF limit 0.0021 fF PASS}}}

test net_match-7.10 {couplings with pairs after the netlist take -limit} -body {
    lassign [run [case coupling_shared] P_S P_R Q_S Q_R -switch CLK -limit 0.0021] status output
    list $status [lines $output]
} -result {1 {{P_S 0.2500 fF  P_R 0.2510 fF  diff -0.0010 fF  ok} {P_S-CLK 0.0500 fF  P_R-CLK 0.0478 fF  diff +0.0022 fF  limit 0.0021 fF  over} {Q_S 0.7500 fF  Q_R 0.7510 fF  diff -0.0010 fF  ok} {Q_S-CLK 0.0500 fF  Q_R-CLK 0.0480 fF  diff +0.0020 fF  limit 0.0021 fF  ok} {worst P_S-CLK/P_R-CLK diff 0.0022 fF limit 0.0021 fF FAIL}}}

# --- the worst comparison --------------------------------------------------------

test net_match-8.1 {the pair nearest its own limit is worst when it comes first} -body {
    lassign [run [case pair_budget] -budget [budget budget] -pair g2 Q_S Q_R \
        -pair loose L_S L_R] status output
    list $status [last_line $output]
} -result {0 {worst Q_S/Q_R diff 0.0020 fF limit 0.0021 fF PASS}}

test net_match-8.2 {the pair nearest its own limit is worst when it comes last} -body {
    lassign [run [case pair_budget] -budget [budget budget] -pair loose L_S L_R \
        -pair g2 Q_S Q_R] status output
    list $status [last_line $output]
} -result {0 {worst Q_S/Q_R diff 0.0020 fF limit 0.0021 fF PASS}}

test net_match-8.3 {the larger of two couplings is worst when it comes last} -body {
    lassign [run [case coupling_worst] -budget [budget budget] -pair g2 W_S W_R \
        -switch CLK -switch SW_S/SW_R] status output
    list $status [lrange [lines $output] 1 2] [last_line $output]
} -result {0 {{W_S-CLK 0.0400 fF  W_R-CLK 0.0390 fF  diff +0.0010 fF  limit 0.0021 fF  ok} {W_S-SW_S 0.0200 fF  W_R-SW_R 0.0185 fF  diff +0.0015 fF  limit 0.0021 fF  ok}} {worst W_S-SW_S/W_R-SW_R diff 0.0015 fF limit 0.0021 fF PASS}}

test net_match-8.4 {the larger of two couplings is worst when it comes first} -body {
    lassign [run [case coupling_worst] -budget [budget budget] -pair g2 W_S W_R \
        -switch SW_S/SW_R -switch CLK] status output
    list $status [lindex [lines $output] 1] [lindex [lines $output] 3] [last_line $output]
} -result {0 {W_S-SW_S 0.0200 fF  W_R-SW_R 0.0185 fF  diff +0.0015 fF  limit 0.0021 fF  ok} {W_S-CLK 0.0400 fF  W_R-CLK 0.0390 fF  diff +0.0010 fF  limit 0.0021 fF  ok} {worst W_S-SW_S/W_R-SW_R diff 0.0015 fF limit 0.0021 fF PASS}}

test net_match-8.5 {a coupling worse than every pair is worst} -body {
    set result {}
    foreach order {{W_S W_R V_S V_R} {V_S V_R W_S W_R}} {
        lassign $order a b c d
        lassign [run [case coupling_worst] -budget [budget budget] -pair g2 $a $b \
            -pair g2 $c $d -switch CLK -switch SW_S/SW_R] status output
        lappend result $status [last_line $output]
    }
    set result
} -result {0 {worst W_S-SW_S/W_R-SW_R diff 0.0015 fF limit 0.0021 fF PASS} 0 {worst W_S-SW_S/W_R-SW_R diff 0.0015 fF limit 0.0021 fF PASS}}

test net_match-8.6 {a coupling over its limit fails the run with every pair within} -body {
    lassign [run [case coupling_shared] -budget [budget budget] -pair g2 Q_S Q_R \
        -pair g2 P_S P_R -switch CLK] status output
    list $status [lsearch -all -inline [lines $output] "*limit*over"] [last_line $output]
} -result {1 {{P_S-CLK 0.0500 fF  P_R-CLK 0.0478 fF  diff +0.0022 fF  limit 0.0021 fF  over}} {worst P_S-CLK/P_R-CLK diff 0.0022 fF limit 0.0021 fF FAIL}}

test net_match-8.7 {severity of a difference against its limit} -body {
    lmap {diff limit} {0.002 0.004 -0.002 0.004 0.0 0.0 0.001 0.0} {
        net_match::severity $diff $limit
    }
} -result {0.5 0.5 0.0 Inf}

# --- bad input of -pair, -budget and -switch -----------------------------------

test net_match-9.1 {a net of a -pair absent from the netlist is bad input} -body {
    lassign [run [case pair_budget] -budget [budget budget] -pair g2 P_S P_Q] status output
    list $status [string match "*net 'P_Q' has no capacitor*" $output]
} -result {2 1}

test net_match-9.2 {a shared switching net absent from the netlist is bad input} -body {
    lassign [run [case coupling_shared] -budget [budget budget] -pair g2 P_S P_R \
        -switch CLOCK] status output
    list $status [string match "*net 'CLOCK' has no capacitor*" $output]
} -result {2 1}

test net_match-9.3 {one twin switching net absent from the netlist is bad input} -body {
    lassign [run [case coupling_twin] -budget [budget budget] -pair g2 D_S D_R \
        -switch SW_S/SW_Q] status output
    list $status [string match "*net 'SW_Q' has no capacitor*" $output]
} -result {2 1}

test net_match-9.4 {a KEY with no row in the budget is bad input} -body {
    lassign [run [case pair_budget] -budget [budget budget] -pair g3 P_S P_R] status output
    list $status [string match "*no row 'g3' in budget*" $output]
} -result {2 1}

test net_match-9.5 {a KEY whose match_ff is - is bad input} -body {
    lassign [run [case pair_budget] -budget [budget budget] -pair vtl P_S P_R] status output
    list $status [string match "*row 'vtl' of budget*has no match_ff*" $output]
} -result {2 1}

test net_match-9.6 {a budget row with a column missing is bad input} -body {
    lassign [run [case pair_budget] -budget [budget budget_columns] -pair g2 P_S P_R] status output
    list $status [string match "*budget_columns.txt:4: 8 columns, want 9*" $output]
} -result {2 1}

test net_match-9.7 {a budget figure that is not a number is bad input} -body {
    lassign [run [case pair_budget] -budget [budget budget_number] -pair g2 P_S P_R] status output
    list $status [string match "*budget_number.txt:3: g2: match_ff is not a number: '0.0021f'*" $output]
} -result {2 1}

test net_match-9.8 {a net listed twice in the budget is bad input} -body {
    lassign [run [case pair_budget] -budget [budget budget_twice] -pair g2 P_S P_R] status output
    list $status [string match "*budget_twice.txt:5: net 'g2' listed twice (first on line 3)*" $output]
} -result {2 1}

test net_match-9.9 {a missing budget file, or a directory, is bad input} -body {
    set result {}
    foreach path [list [budget no_such_budget] $cases] {
        lassign [run [case pair_budget] -budget $path -pair g2 P_S P_R] status output
        lappend result $status [string match "*cannot read budget*" $output]
    }
    set result
} -result {2 1 2 1}

test net_match-9.10 {a negative budget_ff or match_ff is bad input} -setup {
    set negative [file tempfile path .txt]
    puts $negative "g2 -0.0926 -0.0532 -0.0862 40.8 32.4 61.4 0.256 -0.0021"
    close $negative
} -body {
    lassign [run [case pair_budget] -budget $path -pair g2 P_S P_R] status output
    list $status [string match "*match_ff is negative*" $output]
} -cleanup {
    file delete $path
} -result {2 1}

test net_match-9.11 {a garbled netlist is bad input with -pair and -budget} -body {
    lassign [run [case garbled_value] -budget [budget budget] -pair wide OUTA OUTB \
        -switch VSS] status output
    list $status [string match "*garbled_value.spice:4: capacitor C1*1.5x*" $output]
} -result {2 1}

test net_match-9.12 {-pair mixed with nets after the netlist is bad input} -body {
    lassign [run [case pair_budget] P_S P_R -pair g2 Q_S Q_R] status output
    list $status [string match "*nets given both with -pair and after the netlist*" $output]
} -result {2 1}

test net_match-9.13 {-budget with no -pair, or with -limit, is bad input} -body {
    list [lindex [run [case pair_budget] -budget [budget budget] P_S P_R] 0] \
        [lindex [run [case pair_budget] -budget [budget budget] -limit 0.1 -pair g2 P_S P_R] 0] \
        [lindex [run [case pair_budget] -pair g2 P_S P_R -budget] 0] \
        [lindex [run [case pair_budget] -budget [budget budget] -budget [budget budget] \
            -pair g2 P_S P_R] 0]
} -result {2 2 2 2}

test net_match-9.14 {a -pair short of words, or of one net twice, is bad input} -body {
    lmap arguments {{-pair g2 P_S} {-pair g2 P_S -switch CLK} {-pair g2 P_S P_S} {-pair}} {
        lindex [run [case pair_budget] {*}$arguments] 0
    }
} -result {2 2 2 2}

test net_match-9.15 {a -switch that is not NET or NET_A/NET_B is bad input} -body {
    lmap switch {SW_S/SW_R/D_S SW_S/ /SW_R SW_S/SW_S {SW_S/SW_R -switch SW_R} {}} {
        lindex [run [case coupling_twin] -pair g2 D_S D_R -switch {*}$switch] 0
    }
} -result {2 2 2 2 2 2}

test net_match-9.16 {an absent switching net is bad input even when a pair fails} -body {
    lindex [run [case coupling_shared] -budget [budget budget] -pair g2 P_S P_R \
        -switch CLK -switch CLOCK] 0
} -result 2

# --- single nets against their own budget rows ------------------------------

test net_match-9.1 {a net just over its budget_ff is printed over, and the run passes} -body {
    lassign [run [case shared_nets] -budget [budget budget] -net vtl] status output
    list $status [lines $output]
} -result {0 {{vtl 500.0100 fF  budget 500.0000 fF  over} {nets printed against the budget, figures only}}}

test net_match-9.2 {nets keep their order, within, over and none, either way round} -body {
    lassign [run [case shared_nets] -budget [budget budget] -net g2 -net loose -net vtl] status first
    lassign [run [case shared_nets] -budget [budget budget] -net vtl -net loose -net g2] status second
    list [lrange [lines $first] 0 2] [lrange [lines $second] 0 2]
} -result {{{g2 0.2500 fF  budget 0.2560 fF  within} {loose 0.5400 fF  budget none} {vtl 500.0100 fF  budget 500.0000 fF  over}} {{vtl 500.0100 fF  budget 500.0000 fF  over} {loose 0.5400 fF  budget none} {g2 0.2500 fF  budget 0.2560 fF  within}}}

test net_match-9.3 {a net with no row in the budget is bad input} -body {
    lassign [run [case shared_nets] -budget [budget budget] -net VDD] status output
    list $status [lindex [lines $output] 0]
} -match glob -result {2 {net_match: error: no row 'VDD' in budget '*budget.txt' (-net VDD)}}

test net_match-9.4 {a net that the netlist lacks is bad input} -body {
    lassign [run [case shared_nets] -budget [budget budget] -net wide] status output
    list $status [lindex [lines $output] 0]
} -result {2 {net_match: error: net 'wide' has no capacitor in the netlist (absent or misspelled?)}}

test net_match-9.5 {-net without -budget is bad input} -body {
    lindex [run [case shared_nets] -net vtl] 0
} -result 2

test net_match-9.6 {a garbled netlist stops the nets as well} -body {
    lindex [run [case garbled_value] -budget [budget budget] -net vtl] 0
} -result 2

cleanupTests
