# Current-mirror generator: parameter checks, slot orders and the mirror ratio
package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [info script]] helpers.tcl]
source [file join $root prim current_mirror.tcl]

proc mirror {args} {
    set params [dict merge {
        cell m type n w 1.0 l 0.5 fingers 2 dummies 1 bulk VSS ring 0.29
        devices {{MREF IREF IREF VSS 1} {MOUT IREF IOUT VSS 8}}
    } $args]
    return [generate current_mirror.tcl [list pw::current_mirror $params]]
}

# test cell rows
test mirror-nominal {the NMOS 1:8 mirror of the test cell is drawn} -body {
    mirror
} -result ok
test mirror-pair {the PMOS pair of the test cell is drawn} -body {
    mirror type p bulk VDD devices {{MPA PG PA VDD 4} {MPB PG PB VDD 4}}
} -result ok
test mirror-switch {devices on different sources get their own diffusions} -body {
    mirror l 0.15 devices {{S1 G1 X1 Y1 1} {S2 G2 Y1 VSS 2} {S3 G3 X3 Z3 1}}
} -result ok
test mirror-bulk-drain {a drain and a gate on the bulk net are drawn} -body {
    mirror devices {{A VSS DA VSS 1} {B G VSS N1 1} {C G N2 VSS 2}}
} -result ok

# width and length
test mirror-width-min {fingers of exactly the kit's minimum width are drawn} -body {
    mirror w 0.42
} -result ok
test mirror-width-below {fingers just below the kit's minimum stop the build} -body {
    mirror w 0.415
} -match glob -result {error: parameter 'w'*below*}
test mirror-width-max {the widest finger is drawn} -body {
    mirror w 100
} -result ok
test mirror-width-above {a finger just too wide stops the build} -body {
    mirror w 100.005
} -match glob -result {error: parameter 'w'*above*}
test mirror-width-grid {a width off the grid stops the build} -body {
    mirror w 1.001
} -match glob -result {error: parameter 'w'*grid*}
test mirror-length-min {the shortest gate is drawn} -body {
    mirror l 0.15
} -result ok
test mirror-length-below {a gate just below 0.15 um stops the build} -body {
    mirror l 0.145
} -match glob -result {error: parameter 'l'*below*}
test mirror-length-max {the longest gate is drawn} -body {
    mirror l 8.0
} -result ok
test mirror-length-above {a gate just too long stops the build} -body {
    mirror l 8.005
} -match glob -result {error: parameter 'l'*above*}

# fingers, dummies and ring
test mirror-fingers-max {sixteen fingers per slot are drawn} -body {
    mirror fingers 16
} -result ok
test mirror-fingers-above {more than sixteen fingers per slot stop the build} -body {
    mirror fingers 18
} -match glob -result {error: parameter 'fingers'*above*}
test mirror-fingers-below {fewer than two fingers per slot stop the build} -body {
    mirror fingers 0
} -match glob -result {error: parameter 'fingers'*below*}
test mirror-fingers-odd {an odd finger count per slot stops the build} -body {
    mirror fingers 3
} -match glob -result {error: parameter 'fingers'*odd*}
test mirror-dummies-none {a row without dummies is drawn} -body {
    mirror dummies 0
} -result ok
test mirror-dummies-max {four dummies at each end are drawn} -body {
    mirror dummies 4
} -result ok
test mirror-dummies-above {five dummies stop the build} -body {
    mirror dummies 5
} -match glob -result {error: parameter 'dummies'*above*}
test mirror-ring-min {the narrowest ring is drawn} -body {
    mirror ring 0.23
} -result ok
test mirror-ring-below {a ring just too narrow stops the build} -body {
    mirror ring 0.225
} -match glob -result {error: parameter 'ring'*below*}
test mirror-type {a device type other than n or p is refused} -body {
    mirror type nmos
} -match glob -result {error: parameter 'type'*}
test mirror-bulk {a garbled bulk net is refused} -body {
    mirror bulk 0VSS
} -match glob -result {error: parameter 'bulk'*}

# device list
test mirror-slots-max {a device of 32 slots is drawn} -body {
    mirror devices {{MREF IREF IREF VSS 1} {MOUT IREF IOUT VSS 32}}
} -result ok
test mirror-slots-above {a device of 33 slots stops the build} -body {
    mirror devices {{MREF IREF IREF VSS 1} {MOUT IREF IOUT VSS 33}}
} -match glob -result {error: parameter 'devices'*33 slots*}
test mirror-slots-zero {a device of no slots stops the build} -body {
    mirror devices {{MREF IREF IREF VSS 0} {MOUT IREF IOUT VSS 8}}
} -match glob -result {error: parameter 'devices'*0 slots*}
test mirror-slots-garbled {a slot count that is no number stops the build} -body {
    mirror devices {{MREF IREF IREF VSS one} {MOUT IREF IOUT VSS 8}}
} -match glob -result {error: parameter 'devices'*one slots*}
test mirror-duplicate {a device name listed twice stops the build} -body {
    mirror devices {{MREF IREF IREF VSS 1} {MREF IREF IOUT VSS 8}}
} -match glob -result {error: parameter 'devices'*'MREF' is listed twice}
test mirror-net-gate {a gate that is no net name stops the build} -body {
    mirror devices {{MREF 1REF IREF VSS 1} {MOUT IREF IOUT VSS 8}}
} -match glob -result {error: parameter 'devices'*gate '1REF'*}
test mirror-net-source {a source that is no net name stops the build} -body {
    mirror devices {{MREF IREF IREF VSS 1} {MOUT IREF IOUT V-SS 8}}
} -match glob -result {error: parameter 'devices'*source 'V-SS'*}
test mirror-drain-source {a device with drain and source on one net stops the build} -body {
    mirror devices {{MREF IREF IREF VSS 1} {MOUT IREF VSS VSS 8}}
} -match glob -result {error: parameter 'devices'*'MOUT'*drain and source*}
test mirror-device-short {a device of four fields stops the build} -body {
    mirror devices {{MREF IREF IREF VSS} {MOUT IREF IOUT VSS 8}}
} -match glob -result {error: parameter 'devices'*}
test mirror-devices-empty {an empty device list stops the build} -body {
    mirror devices {}
} -match glob -result {error: parameter 'devices'*}
test mirror-missing {a missing parameter is named} -body {
    generate current_mirror.tcl {pw::current_mirror {cell m type n w 1.0 l 0.5 fingers 2 dummies 1 ring 0.29 devices {{A G D S 1}}}}
} -result {error: missing parameter 'bulk'}
test mirror-garbled {a garbled dict fails} -body {
    generate current_mirror.tcl {pw::current_mirror {cell m type}}
} -match glob -result {error: *}
test mirror-unknown {an unknown parameter is named} -body {
    mirror pattern ABBA
} -result {error: unknown parameter 'pattern'}

# slot orders
test order-mirror {the 1:8 mirror puts the reference in the middle} -body {
    pw::mirror_pattern {MREF 1 MOUT 8}
} -result {MOUT MOUT MOUT MOUT MREF MOUT MOUT MOUT MOUT}
test order-pair-two {a pair of two slots each is A B B A} -body {
    pw::mirror_pattern {A 2 B 2}
} -result {A B B A}
test order-pair-four {a pair of four slots each gives each device one row end} -body {
    pw::mirror_pattern {A 4 B 4}
} -result {A B B A B A A B}
test order-centroid {every device of a three-device row is centred} -body {
    set order [pw::mirror_pattern {A 2 B 4 C 6}]
    set centre [expr {([llength $order] - 1) / 2.0}]
    set off {}
    foreach name {A B C} {
        set places [lsearch -all $order $name]
        set mean [expr {[tcl::mathop::+ {*}$places] / double([llength $places])}]
        lappend off [expr {$mean - $centre}]
    }
    list [llength $order] $off
} -result {12 {0.0 0.0 0.0}}

# Mirror ratio against the slot count. Both devices are drawn from the same
# finger (w = 1 um, l = 0.5 um, 2 fingers a slot), so in saturation IOUT/IREF
# is the slot ratio 8:1. With IOUT held at the voltage of IREF the drains sit
# alike and the ratio must be 8 within 1%. With IOUT at VDD/2 channel-length
# modulation adds about 2%, which 10% covers while a lost slot (7) or a
# swapped drain (1/8) still fails.
set slot_ratio [expr {8.0 / 1.0}]

proc ratio_check {row tolerance} {
    global slot_ratio
    if {[catch {signoff_value $row tt} value]} {
        error "$value (the rows come from signoff run signoff/primitives.toml)"
    }
    set off [expr {abs($value / $slot_ratio - 1.0)}]
    if {$off > $tolerance} {
        return "row $row at tt is $value (signoff run signoff/primitives.toml, file values.csv),\
            [format %.1f [expr {100 * $off}]]% from the hand value $slot_ratio"
    }
    return ok
}

# the check itself, on values that the project wrote
proc with_case {name body} {
    global root
    set saved [array get ::env PW_VALUES]
    set ::env(PW_VALUES) [file join $root tests cases current_mirror $name]
    try {
        uplevel 1 $body
    } finally {
        unset ::env(PW_VALUES)
        array set ::env $saved
    }
}

test ratio-check-swapped {a mirror with reference and output swapped fails} -body {
    with_case swapped.csv { list [ratio_check mirror_ratio_same 0.01] [ratio_check mirror_ratio 0.10] }
} -match glob -result {{row mirror_ratio_same at tt is 0.125 *} {row mirror_ratio at tt is 0.125 *}}
test ratio-check-halved {a mirror of half the ratio fails} -body {
    with_case halved.csv { list [ratio_check mirror_ratio_same 0.01] [ratio_check mirror_ratio 0.10] }
} -match glob -result {{*50.0% from the hand value 8.0} {*50.0% from the hand value 8.0}}
test ratio-check-slot {a lost slot fails the tight check, a 12% error the loose one} -body {
    with_case slot_lost.csv { list [ratio_check mirror_ratio_same 0.01] [ratio_check mirror_ratio 0.10] }
} -match glob -result {{*12.5% from*} {*12.0% from*}}
test ratio-check-missing {a row that the run did not write fails} -body {
    with_case halved.csv { ratio_check mirror_ratio_error 0.01 }
} -returnCodes error -match glob -result {*0 values for row mirror_ratio_error*signoff run signoff/primitives.toml*}

test mirror-ratio-same {the ratio with both drains alike is 8 within 1%} -body {
    ratio_check mirror_ratio_same 0.01
} -result ok
test mirror-ratio {the ratio with IOUT at VDD/2 is 8 within 10%} -body {
    ratio_check mirror_ratio 0.10
} -result ok

cleanupTests
