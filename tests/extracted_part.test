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

# The block of block_integrator.spice with parts from extracted cases, as PART CASE ...
proc rewritten_parts {args} {
    set arguments {}
    foreach {part extracted} $args {
        lassign [extracted::table $part] devices ports
        lappend arguments [read_case $extracted] $part $devices $ports
    }
    extracted::netlist [read_case block_integrator.spice] {*}$arguments
}

# Names of the element cards inside hci_sensor
proc sensor_cards {text} {
    set lines [split $text \n]
    set names {}
    foreach line [lrange $lines [lsearch -glob $lines ".subckt hci_sensor *"] end] {
        if {[regexp {^X(\S+)} $line -> name]} {
            lappend names $name
        }
    }
    return $names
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

# The same for several parts, with the extracted cases as a list
proc refused_parts {parts schematic extracted pattern} {
    set paths [join [lmap name $extracted {case $name}] ,]
    lassign [run netlist $parts [case $schematic] $paths] status output stderr
    list $status [expr {$output eq ""}] [string match "extracted_part: error: $pattern" $stderr]
}

# --- the device table --------------------------------------------------------

test extracted_part-1.1 {hci_front takes its devices and ports from the table} -body {
    lassign [extracted::table hci_front] devices ports
    list [llength $devices] [lrange $devices 0 7] $ports
} -result {16 {Mn0_s Mp0_s Mpu_s Cinv_s Mn1_s Mp1_s R1_s Csemi_s} {VDD VSS IN_SP IN_RP PU_B G_S G_R vdds n1_s n1_r}}

# --- the substitution --------------------------------------------------------

test extracted_part-2.1 {every device of the part is taken out and its cards put in place of the first} -body {
    sensor_cards [rewritten front.spice]
} -result {Mhdr 0_hci_front 1_hci_front 2_hci_front 3_hci_front 4_hci_front 5_hci_front 6_hci_front 7_hci_front 8_hci_front 9_hci_front Cc_s Mp2_s Cc_r Mp2_r}

test extracted_part-2.2 {the cards take the part's name; ports and the schematic's inner nets keep theirs} -body {
    set text [rewritten front.spice]
    concat [lines_of $text X8_hci_front] [lines_of $text Cw0_hci_front] [lines_of $text Cw2_hci_front]
} -result {{X8_hci_front vdds n1_s VSS sky130_fd_pr__res_high_po_0p35 l=8.32} {Cw0_hci_front G_R G_S 1.97563e-15} {Cw2_hci_front VSS inv_s 3.2149e-14}}

test extracted_part-2.3 {no subcircuit but hci_sensor; a comment names the part ahead of its cards} -body {
    set lines [split [rewritten front.spice] \n]
    set comment [lsearch -exact $lines "* hci_front from its extracted layout, in place of its schematic devices"]
    list [lsearch -all -glob $lines ".subckt *"] [lsearch -all -glob $lines ".ends*"] \
        [expr {[lsearch -glob $lines "X0_hci_front *"] - $comment}]
} -result {1 26 1}

test extracted_part-2.4 {continuation lines go with their device} -body {
    set text [rewritten front.spice]
    set lines [split $text \n]
    list [lindex $lines [lsearch -glob $lines "X6_hci_front *"]+1] \
        [regexp -all -line {^\+ mult=1 m=1$} $text] \
        [lindex $lines [lsearch $lines "XMhdr *"]+1]
} -result {{+ as=0.58 ps=4.29 w=4 l=0.15} 3 {+ mult=1 m=1}}

test extracted_part-2.5 {the lines outside hci_sensor and its header are kept} -body {
    set lines [split [string trimright [rewritten front.spice] \n] \n]
    list [lindex $lines 0] [lindex $lines end-1] [lindex $lines end] \
        [llength [lsearch -all $lines "*.PININFO *"]]
} -result {{* hci_sensor cut down to the front devices and the nets they share} .ends .end 1}

test extracted_part-2.6 {the command prints the same netlist} -body {
    lassign [run netlist hci_front [case block.spice] [case front.spice]] status output stderr
    list $status [expr {$output eq [string trimright [rewritten front.spice] \n]}] $stderr
} -result {0 1 {}}

test extracted_part-2.7 {a net that the extractor named takes the part's name in every card} -body {
    set text [rewritten_parts hci_integrator integrator.spice]
    concat [lines_of $text X18_hci_integrator] [lines_of $text Cw3_hci_integrator] \
        [regexp -all {net_22_78_n17_08(?!_hci_integrator)} $text]
} -result {{X18_hci_integrator net_22_78_n17_08_hci_integrator VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.15} {Cw3_hci_integrator net_22_78_n17_08_hci_integrator VSS 1.5e-16} 0}

test extracted_part-2.8 {an inner net of the schematic that the extraction does not name is listed} -body {
    set text [rewritten_parts hci_integrator integrator_unnamed.spice]
    list [lsearch -inline -glob [split $text \n] "* inner nets *"] \
        [lindex [lines_of $text X3_hci_integrator] 0 1] [regexp -all {\md2_r\M} $text]
} -result {{* inner nets of the schematic that the extraction does not name: d2_r} net_n26_45_14_92_hci_integrator 1}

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

test extracted_part-3.13 {an extracted card of a kind that the tool does not read} -body {
    refused block.spice front_diode.spice "card 'D0 VSS inv_s *' of the extracted hci_front netlist is of a kind that the tool does not read"
} -result {2 1 1}

test extracted_part-3.14 {an extracted capacitor with one net} -body {
    refused block.spice front_garbled.spice "card 'Cw0 G_R 1.97563e-15' of the extracted hci_front netlist is not NAME NET NET VALUE"
} -result {2 1 1}

test extracted_part-3.15 {a renamed net that meets a net of hci_sensor} -body {
    set block [regsub {XMhdr vdds} [read_case block_integrator.spice] {XMhdr net_22_78_n17_08_hci_integrator}]
    lassign [extracted::table hci_integrator] devices ports
    catch {extracted::netlist $block [read_case integrator.spice] hci_integrator $devices $ports} message options
    list [dict get $options -errorcode] $message
} -result {{EXTRACTED BAD_INPUT} {the renamed net net_22_78_n17_08_hci_integrator of hci_integrator meets a net of the same name in hci_sensor}}

test extracted_part-3.16 {a renamed card that meets an element of hci_sensor} -body {
    set block [regsub {XMhdr vdds} [read_case block.spice] {X0_hci_front vdds}]
    lassign [extracted::table hci_front] devices ports
    catch {extracted::netlist $block [read_case front.spice] hci_front $devices $ports} message options
    list [dict get $options -errorcode] $message
} -result {{EXTRACTED BAD_INPUT} {the renamed card x0_hci_front of hci_front meets an element of the same name in hci_sensor}}

test extracted_part-3.17 {a control card inside the extracted subcircuit} -body {
    set front [regsub {Cw0 } [read_case front.spice] ".option scale=1\nCw0 "]
    lassign [extracted::table hci_front] devices ports
    catch {extracted::netlist [read_case block.spice] $front hci_front $devices $ports} message options
    list [dict get $options -errorcode] $message
} -result {{EXTRACTED BAD_INPUT} {card '.option scale=1' inside .subckt hci_front of the extracted netlist is not an element}}

# --- several parts -------------------------------------------------------------

test extracted_part-4.1 {front and integrator are taken out together, each part's cards in place of its first device} -body {
    set names [sensor_cards [rewritten_parts hci_front front.spice hci_integrator integrator.spice]]
    list [lrange $names 0 4] [lsearch $names 0_hci_integrator] [lrange $names end-1 end] [llength $names]
} -result {{Mmc_p1 Mhdr Mrep 0_hci_front 1_hci_front} 13 {17_hci_integrator 18_hci_integrator} 32}

test extracted_part-4.2 {one subcircuit in the netlist, hci_sensor} -body {
    set lines [split [rewritten_parts hci_front front.spice hci_integrator integrator.spice] \n]
    list [lsearch -all -glob $lines ".subckt *"] [lsearch -all -glob $lines ".ends*"]
} -result {1 47}

test extracted_part-4.3 {the parts in either order give the same netlist} -body {
    expr {[rewritten_parts hci_front front.spice hci_integrator integrator.spice]
        eq [rewritten_parts hci_integrator integrator.spice hci_front front.spice]}
} -result 1

test extracted_part-4.4 {the command prints the same netlist for either order} -body {
    set forward [run netlist hci_front,hci_integrator [case block_integrator.spice] \
        [case front.spice],[case integrator.spice]]
    set backward [run netlist hci_integrator,hci_front [case block_integrator.spice] \
        [case integrator.spice],[case front.spice]]
    list [lindex $forward 0] [expr {$forward eq $backward}] [expr {[lindex $forward 1]
        eq [string trimright [rewritten_parts hci_front front.spice hci_integrator integrator.spice] \n]}]
} -result {0 1 1}

test extracted_part-4.5 {the integrator alone keeps the front devices} -body {
    lrange [sensor_cards [rewritten_parts hci_integrator integrator.spice]] 2 end
} -result {Mrep Mn0_s Mp0_s Mpu_s Cinv_s Mn1_s Mp1_s R1_s Csemi_s 0_hci_integrator 1_hci_integrator 2_hci_integrator 3_hci_integrator 4_hci_integrator 5_hci_integrator 6_hci_integrator 7_hci_integrator 8_hci_integrator 9_hci_integrator 10_hci_integrator 11_hci_integrator 12_hci_integrator 13_hci_integrator 14_hci_integrator 15_hci_integrator 16_hci_integrator 17_hci_integrator 18_hci_integrator Mn0_r Mp0_r Mpu_r Cinv_r Mn1_r Mp1_r R1_r Csemi_r}

test extracted_part-4.6 {a port that neither the rest nor the other part reaches} -body {
    set block [regsub -line {^XMmc_p1 .*\n} [read_case block_integrator.spice] {}]
    set arguments {}
    foreach {part extracted} {hci_front front.spice hci_integrator integrator.spice} {
        lassign [extracted::table $part] devices ports
        lappend arguments [read_case $extracted] $part $devices $ports
    }
    catch {extracted::netlist $block {*}$arguments} message options
    list [dict get $options -errorcode] $message
} -result {{EXTRACTED BAD_INPUT} {port clamp of hci_integrator is used by no other line of hci_sensor, so the part would leave it open}}

test extracted_part-4.7 {a part listed twice} -body {
    refused_parts hci_front,hci_front block_integrator.spice {front.spice front.spice} \
        "part hci_front is listed twice"
} -result {2 1 1}

test extracted_part-4.8 {fewer extracted netlists than parts} -body {
    refused_parts hci_front,hci_integrator block_integrator.spice front.spice \
        "expected one extracted netlist for each of the 2 parts, in the same order, but got 1"
} -result {2 1 1}

test extracted_part-4.9 {a garbled second extracted netlist} -body {
    refused_parts hci_front,hci_integrator block_integrator.spice {front.spice integrator_truncated.spice} \
        ".subckt hci_integrator of the extracted netlist has no .ends"
} -result {2 1 1}

test extracted_part-4.10 {an unknown part in the list} -body {
    refused_parts hci_front,hci_back block_integrator.spice {front.spice front.spice} \
        "unknown part 'hci_back'*"
} -result {2 1 1}

test extracted_part-4.11 {a run refuses a part without its extraction before anything runs} -setup {
    set saved $extracted::root
    set extracted::root [makeDirectory extracted_part_root]
    file mkdir [file join $extracted::root build extracted]
    file copy [case front.spice] [file join $extracted::root build extracted hci_front.spice]
} -body {
    catch {extracted::run {hci_integrator hci_front} tt} message options
    list [dict get $options -errorcode] $message [glob -nocomplain -directory $extracted::root build/study]
} -cleanup {
    set extracted::root $saved
    removeDirectory extracted_part_root
} -result {{EXTRACTED BAD_INPUT} {no build/extracted/hci_integrator.spice; run signoff extract signoff/hci_sensor.toml hci_integrator first} {}}

cleanupTests
