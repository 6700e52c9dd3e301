# Tests of bench/study/extracted_part.tcl on the netlists in tests/cases/extracted_part/
package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] bench study extracted_part.tcl]
set cases [file join $here cases extracted_part]

source $script

proc case {name} {
    global cases
    return [file join $cases $name]
}

proc read_case {name} {
    return [variant::read_text [case $name]]
}

# The block of block.spice with hci_front from an extracted case
proc rewritten {extracted} {
    lassign [extracted::table hci_front] devices ports
    extracted::netlist [read_case block.spice] [read_case $extracted] hci_front $devices $ports
}

# Lines of a text whose first word is NAME
proc lines_of {text name} {
    set found {}
    foreach line [split $text \n] {
        if {[string equal -nocase [lindex [regexp -all -inline {\S+} $line] 0] $name]} {
            lappend found $line
        }
    }
    return $found
}

# The script as a subprocess: {exit-status stdout stderr}
proc run {args} {
    global script
    close [file tempfile errors]
    set status 0
    try {
        if {[catch {exec [info nameofexecutable] $script {*}$args << "" 2> $errors} \
                output options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                return -options $options $output
            }
            set status [lindex $code 2]
            regsub {\n?child process exited abnormally$} $output {} output
        }
    } finally {
        set chan [open $errors r]
        set stderr [string trimright [read $chan] \n]
        close $chan
        file delete $errors
    }
    return [list $status $output $stderr]
}

# A refused pair of netlists: {exit-status stdout-is-empty stderr-matches-pattern}
proc refused {schematic extracted pattern} {
    lassign [run netlist hci_front [case $schematic] [case $extracted]] status output stderr
    list $status [expr {$output eq ""}] [string match "extracted_part: error: $pattern" $stderr]
}

# --- the device table --------------------------------------------------------

test extracted_part-1.1 {hci_front takes its devices and ports from the table} -body {
    lassign [extracted::table hci_front] devices ports
    list [llength $devices] [lrange $devices 0 7] $ports
} -result {16 {Mn0_s Mp0_s Mpu_s Cinv_s Mn1_s Mp1_s R1_s Csemi_s} {VDD VSS IN_SP IN_RP PU_B G_S G_R vdds n1_s n1_r}}

# --- the substitution --------------------------------------------------------

test extracted_part-2.1 {every device of the part is taken out and the rest kept in order} -body {
    set text [rewritten front.spice]
    set names {}
    foreach line [split $text \n] {
        if {[regexp {^X(\S+)} $line -> name]} {
            lappend names $name
        }
    }
    set names
} -result {0 1 2 3 4 5 6 7 8 9 Mhdr extracted_hci_front Cc_s Mp2_s Cc_r Mp2_r}

test extracted_part-2.2 {one instance with the ports in the table's order} -body {
    lines_of [rewritten front.spice] Xextracted_hci_front
} -result {{Xextracted_hci_front VDD VSS IN_SP IN_RP PU_B G_S G_R vdds n1_s n1_r hci_front}}

test extracted_part-2.3 {the extracted subcircuit comes whole, ahead of hci_sensor} -body {
    set lines [split [rewritten front.spice] \n]
    set front [lsearch -exact $lines ".subckt hci_front VDD VSS IN_SP IN_RP PU_B G_S G_R vdds n1_s n1_r"]
    set ends [lsearch -exact $lines ".ends hci_front"]
    set sensor [lsearch -glob $lines ".subckt hci_sensor *"]
    list [expr {$front >= 0 && $front < $ends && $ends < $sensor}] [expr {$ends - $front}] \
        [lindex $lines $front+7] [lindex $lines $front+8]
} -result {1 15 {X6 sout_s inv_s n1_s n1_s sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29} {+ as=0.58 ps=4.29 w=4 l=0.15}}

test extracted_part-2.4 {continuation lines go with their device} -body {
    set text [rewritten front.spice]
    list [regexp -all -line {^\+ ad=0.58 as=0.87 mult=1 m=1$} $text] \
        [regexp -all -line {^\+ sa=0 sb=0 sd=0 mult=1 m=1$} $text] \
        [regexp -all -line {^\+ mult=1 m=1$} $text] \
        [lindex [split $text \n] [lsearch [split $text \n] "XMhdr *"]+1]
} -result {0 0 3 {+ mult=1 m=1}}

test extracted_part-2.5 {the lines outside hci_sensor and its header are kept} -body {
    set lines [split [string trimright [rewritten front.spice] \n] \n]
    list [lindex $lines 0] [lindex $lines end-1] [lindex $lines end] \
        [llength [lsearch -all $lines "*.PININFO *"]]
} -result {{* hci_sensor cut down to the front devices and the nets they share} .ends .end 1}

test extracted_part-2.6 {the command prints the same netlist} -body {
    lassign [run netlist hci_front [case block.spice] [case front.spice]] status output stderr
    list $status [expr {$output eq [string trimright [rewritten front.spice] \n]}] $stderr
} -result {0 1 {}}

# --- refused netlists ----------------------------------------------------------

test extracted_part-3.1 {a device of the part missing from hci_sensor} -body {
    refused missing.spice front.spice "device Mpu_r of hci_front is not in hci_sensor"
} -result {2 1 1}

test extracted_part-3.2 {a device of the part listed twice} -body {
    refused twice.spice front.spice "device Csemi_s of hci_front is in hci_sensor 2 times"
} -result {2 1 1}

test extracted_part-3.3 {extracted ports in another order} -body {
    refused block.spice front_order.spice \
        "the extracted hci_front has the ports {* vdds n1_r n1_s}, but the device table gives {* vdds n1_s n1_r}"
} -result {2 1 1}

test extracted_part-3.4 {an extracted file without .subckt} -body {
    refused block.spice front_no_subckt.spice "the extracted netlist holds no .subckt hci_front"
} -result {2 1 1}

test extracted_part-3.5 {an extracted .subckt cut off before .ends} -body {
    refused block.spice front_truncated.spice ".subckt hci_front of the extracted netlist has no .ends"
} -result {2 1 1}

test extracted_part-3.6 {another .subckt inside the extracted one} -body {
    refused block.spice front_nested.spice "a .subckt starts inside .subckt hci_front of the extracted netlist"
} -result {2 1 1}

test extracted_part-3.7 {a port that nothing else in hci_sensor reaches} -body {
    refused open_port.spice front.spice "port n1_r of hci_front is used by no other line of hci_sensor*"
} -result {2 1 1}

test extracted_part-3.8 {a net inside the part used outside it} -body {
    refused inner_net.spice front.spice "net sout_s is inside hci_front*"
} -result {2 1 1}

test extracted_part-3.9 {the extracted netlist given as the schematic} -body {
    refused front.spice front.spice "the schematic netlist already holds a .subckt hci_front"
} -result {2 1 1}

test extracted_part-3.10 {an unknown part} -body {
    lassign [run netlist hci_back [case block.spice] [case front.spice]] status output stderr
    list $status [string match "extracted_part: error: unknown part 'hci_back'*" $stderr]
} -result {2 1}

test extracted_part-3.11 {a missing file} -body {
    refused block.spice no_such_file.spice "cannot read *no_such_file.spice"
} -result {2 1 1}

test extracted_part-3.12 {an unknown corner is refused before anything runs} -body {
    lassign [run hci_front tt_hot] status output stderr
    list $status $output [string match "extracted_part: error: unknown corner 'tt_hot'*" $stderr]
} -result {2 {} 1}

cleanupTests
