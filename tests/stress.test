# Tests of bench/study/stress.tcl on the tables in tests/cases/stress/
package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root bench study stress.tcl]
set cases [file join $here cases stress]

source $script

proc case {name} {
    global cases
    return [file join $cases $name]
}

# The check as a subprocess: {exit-status stdout stderr}
proc run_check {name} {
    global script
    close [file tempfile errors]
    set status 0
    try {
        if {[catch {exec [info nameofexecutable] $script check [case $name] << "" 2> $errors} \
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

# Exit status and the verdict line of a table that can be read
proc verdict {name} {
    lassign [run_check $name] status output stderr
    if {$stderr ne ""} {
        error "stderr: $stderr"
    }
    return [list $status [lindex [regexp -all -inline -line {^(?:PASS|FAIL):.*$} $output] end]]
}

# A refused table: {exit-status stdout-is-empty stderr-matches-pattern}
proc refused {name pattern} {
    lassign [run_check $name] status output stderr
    list $status [expr {$output eq ""}] [string match "stress: error: $pattern" $stderr]
}

# --- the gate --------------------------------------------------------------

test stress-1.1 {every gated PMOS at exactly 0 V passes} -body {
    lindex [verdict zero.txt] 0
} -result 0

test stress-1.2 {a signal-path PMOS at -10 mV in sleep fails and is named} -body {
    verdict below.txt
} -result {1 {FAIL: gated PMOS below 0 V in 1 row, the worst Mp0_s at -0.0100 V in sleep at tt}}

test stress-1.3 {a driver PMOS one printed step below 0 V fails} -body {
    verdict last_step.txt
} -result {1 {FAIL: gated PMOS below 0 V in 1 row, the worst Mmo_p_r at -0.0001 V in stress_low at tt}}

test stress-1.4 {of two violations the worse is named} -body {
    verdict two_first.txt
} -result {1 {FAIL: gated PMOS below 0 V in 2 rows, the worst Mp0_s at -0.0300 V in sleep at tt}}

test stress-1.5 {the same two devices with values swapped and rows reversed} -body {
    verdict two_second.txt
} -result {1 {FAIL: gated PMOS below 0 V in 2 rows, the worst Mmo_p_r at -0.0300 V in stress_low at tt}}

test stress-1.6 {hold, pull-up and an ungated mode at -1.8 V pass} -body {
    verdict ungated.txt
} -result {0 {PASS: no PMOS of classes signal driver below 0 V in modes stress_high stress_low sleep}}

test stress-1.7 {the hold PMOS is printed with its Vgs, the pull-up with its group} -body {
    lassign [run_check ungated.txt] status output
    list [regexp -line {^  sleep: Vgs -1.8000 V \(Mmh_p_s, tt\)$} $output] \
        [regexp -line {^  Mpu_s \(inverter under test, stress pull-up and load, branch S\): -1.8000 V in stress_low at tt$} $output] \
        [regexp -line {^\| park \| no \| -1.8000 \| Mp0_s \| tt \| signal \| -1.8000 \| Mp0_s \| tt \|$} $output]
} -result {1 1 1}

# --- refused tables ----------------------------------------------------------

test stress-2.1 {a missing table fails} -body {
    refused no_such_table.txt "cannot read *no_such_table.txt"
} -result {2 1 1}

test stress-2.2 {an empty table fails} -body {
    refused empty.txt "*empty.txt is empty"
} -result {2 1 1}

test stress-2.3 {a header without rows fails} -body {
    refused header_only.txt "*has a header but no rows"
} -result {2 1 1}

test stress-2.4 {a Vgs that is not a number fails} -body {
    refused bad_number.txt "*vgs is not a number: '0.0x00'"
} -result {2 1 1}

test stress-2.5 {a Vgs of nan fails} -body {
    refused nan.txt "*vgs is not a number: 'nan'"
} -result {2 1 1}

test stress-2.6 {a row with a missing column fails} -body {
    refused short_row.txt "*6 fields, want 7*"
} -result {2 1 1}

test stress-2.7 {a header without vds fails} -body {
    refused no_vds.txt "*no column 'vds'"
} -result {2 1 1}

test stress-2.8 {an unknown mode fails} -body {
    refused unknown_mode.txt "*unknown mode 'slept'"
} -result {2 1 1}

test stress-2.9 {an unknown class fails} -body {
    refused unknown_class.txt "*unknown class 'pullup'"
} -result {2 1 1}

test stress-2.10 {a gated device filed under another class fails} -body {
    refused wrong_class.txt "*Mp0_s is in class signal, not other"
} -result {2 1 1}

test stress-2.11 {a table without one of the gated modes fails} -body {
    refused no_sleep.txt "*no rows of gated mode sleep"
} -result {2 1 1}

# --- device voltages ---------------------------------------------------------

# Hand values: a PMOS with drain 1.8 V, gate 1.0 V and drawn source 0.5 V
# conducts from the drain side, so Vgs = 1.0 - 1.8. Taking the drawn source
# would give +0.5 V and hide it.
test stress-3.1 {a PMOS takes its higher diffusion as source} -body {
    lmap value [stress::terminals pfet 1.8 1.0 0.5 1.8] {format %.4f $value}
} -result {-0.8000 -1.3000 0.5000 0.0000}

# An NMOS with drawn drain 0.2 V and source 0.6 V: the source is the drain
test stress-3.2 {an NMOS takes its lower diffusion as source} -body {
    lmap value [stress::terminals nfet 0.2 1.0 0.6 0.0] {format %.4f $value}
} -result {0.8000 0.4000 0.4000 -0.2000}

# Mmo_p_s with DRV_S at 1.8 V above its drawn source vtl at 1.5 V and its
# gate pg_s at 1.6 V: Vgs = 1.6 - 1.8 = -0.2 V, Vds = 1.5 - 1.8 = -0.3 V,
# Vgd = 1.6 - 1.5 = 0.1 V, Vbs = 1.8 - 1.8 = 0 V.
test stress-3.3 {a row from an operating point, with the source on the drawn drain} -body {
    set parsed [stress::netlist [variant::read_text [case source.spice]]]
    stress::rows stress_high tt $parsed [stress::read_op [case source_op.txt]]
} -result {{stress_high tt Mmo_p_s pfet driver -0.2000 -0.3000 0.1000 0.0000}}

test stress-3.4 {an operating point whose pins do not match the mode is refused} -body {
    set parsed [stress::netlist [variant::read_text [case source.spice]]]
    stress::rows sleep tt $parsed [stress::read_op [case source_op.txt]]
} -returnCodes error -result {sleep at tt: IN_SN is at 1.8000 V, not 0.0000 V}

test stress-3.5 {the gate pins are joined to the driver outputs in the testbench} -body {
    stress::instance [dict get [stress::netlist [variant::read_text [case source.spice]]] ports]
} -result {xdut vdd 0 in_sn in_sp in_rn in_rp pu_b sense_b pre_b drv_s drv_r drv_s drv_r out_s out_r hci_sensor}

test stress-3.6 {class entries that match no PMOS are reported} -body {
    stress::unmatched [dict get [stress::netlist [variant::read_text [case source.spice]]] fets]
} -result {Mp0_s Mp0_r Mp1_s Mp1_r Mp2_s Mp2_r Mma_p_* Mmt_p_* Mmh_p_*}

test stress-3.7 {time below a limit across one step, by linear crossing} -body {
    lmap span [list [stress::time_below 0.0 0.1 1.0 -0.1 0.0] [stress::time_below 0.0 -0.3 2.0 0.1 -0.1]] {
        format %.4f $span
    }
} -result {0.5000 1.0000}

# --- the real netlist --------------------------------------------------------

test stress-4.1 {every PMOS of the block's netlist is in a class or a printed group} -body {
    set parsed [stress::netlist [variant::read_text [file join $root build spice hci_sensor.spice]]]
    set pmos {}
    dict for {device fet} [dict get $parsed fets] {
        if {[lindex $fet 0] eq "pfet"} {
            lappend pmos $device
        }
    }
    set classes [stress::classification [dict keys [dict get $parsed fets]]]
    set listed [concat [dict get $classes signal] [dict get $classes driver] [dict get $classes hold] \
        {*}[dict values [dict get $classes other]]]
    list [expr {[lsort $listed] eq [lsort $pmos]}] \
        [lsort [dict get $classes signal]] [lsort [dict get $classes driver]] \
        [lsort [dict get $classes hold]] [stress::unmatched [dict get $parsed fets]]
} -result {1 {Mp0_r Mp0_s Mp1_r Mp1_s Mp2_r Mp2_s} {Mma_p_r Mma_p_s Mmo_p_r Mmo_p_s Mmt_p_r Mmt_p_s} {Mmh_p_r Mmh_p_s} {}}

cleanupTests
