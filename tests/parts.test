# Tests of checks/parts.tcl on the built HCI sensor and on the two-stage block in tests/cases/parts/
package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root checks parts.tcl]
set cases [file join $here cases parts]

# The check as a subprocess: {exit-status stdout stderr}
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

# the two-stage block against its first and second stage
proc stages {first second} {
    global cases
    run [file join $cases block.spice] [file join $cases $first.spice] [file join $cases $second.spice]
}

# the built netlists
test parts-1.1 {the four parts of the built HCI sensor join into its flat netlist} -body {
    set spice [file join $root build spice]
    run [file join $spice hci_sensor.spice] \
        {*}[lmap part {hci_front hci_integrator hci_drivers hci_bias} {file join $spice $part.spice}]
} -result {0 {parts of hci_sensor PASS: 93 devices in 4 parts (hci_front hci_integrator hci_drivers hci_bias)} {}}

test parts-1.2 {the hand-written stages match their block} -body {
    stages in out
} -result {0 {parts of blk PASS: 6 devices in 2 parts (in out)} {}}

test parts-1.3 {the order of the parts does not matter} -body {
    lindex [stages out in] 0
} -result 0

# devices
test parts-2.1 {a device in no part fails} -body {
    stages in out_missing
} -result {1 {parts of blk FAIL: device XC1 of the block is in no part} {}}

test parts-2.2 {a device in two parts fails} -body {
    stages in out_twice
} -result {1 {parts of blk FAIL: device XR1 is in both in and out} {}}

test parts-2.3 {a device that the block does not hold fails} -body {
    stages in out_extra
} -result {1 {parts of blk FAIL: device XC2 of out is not in the block} {}}

test parts-2.4 {a size off fails} -body {
    stages in out_size
} -result {1 {parts of blk FAIL: device XM4 has w=0.5 in the block and w=1 in out} {}}

# nets
test parts-3.1 {an inner net that both parts use without a port fails} -body {
    stages in_noport out_noport
} -result {1 {parts of blk FAIL: net mid2 is used inside in and out without a port} {}}

test parts-3.2 {a net that is a port of one part only fails} -body {
    stages in_noport out
} -result {1 {parts of blk FAIL: net mid2 is used inside in without a port, and is a port of out} {}}

test parts-3.3 {a terminal on the wrong port fails} -body {
    stages in out_wrong
} -result {1 {parts of blk FAIL: terminal G of XM4 is on mid2 in the block and on port Y of out} {}}

test parts-3.4 {a terminal on the wrong inner net fails} -body {
    stages in_wrong out
} -result {1 {parts of blk FAIL: terminal D of XM2 is on mid in the block, which is in/mid elsewhere, and on in/other} {}}

# bad input
test parts-4.1 {a missing file is bad input} -body {
    stages in no_such_part
} -match glob -result {2 {} {parts: error: cannot read netlist '*no_such_part.spice'}}

test parts-4.2 {a garbled parameter is bad input} -body {
    stages in_garbled out
} -match glob -result {2 {} {parts: error: *in_garbled.spice:4: XM2: not a parameter: 'W0.5'}}

test parts-4.3 {a card that is not a kit device is bad input} -body {
    stages in_unknown out
} -match glob -result {2 {} {parts: error: *in_unknown.spice:6: card not understood: C1 mid VSS 1f}}

test parts-4.4 {a netlist cut off before .ends is bad input} -body {
    stages in_truncated out
} -match glob -result {2 {} {parts: error: *in_truncated.spice: .subckt in not closed by .ends*}}

test parts-4.5 {a block with no part is bad input} -body {
    run [file join $cases block.spice]
} -match glob -result {2 {} {parts: error: usage: *}}

test parts-4.6 {the same part twice is bad input} -body {
    stages in in
} -match glob -result {2 {} {parts: error: *in.spice: part in is given twice}}

cleanupTests
