# Parameter checks of the primitive generators, each case run in Magic
package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [info script]] helpers.tcl]

proc ring {args} {
    set params [dict merge {cell r box {0 0 2 2} type ptap width 0.29 net VSS} $args]
    return [generate guard_ring.tcl [list pw::guard_ring $params]]
}

proc pair {args} {
    set params [dict merge {
        cell p wn 2.4 wp 4.8 l 0.15 fingers 2 dummies 1 ring 0.29
        gate_an GAN gate_ap GAP gate_bn GBN gate_bp GBP out_a OUTA out_b OUTB
        pullup VDD well VDD vss VSS
    } $args]
    return [generate inverter_pair.tcl [list pw::inverter_pair $params]]
}

# guard ring
test ring-width-min {the narrowest contactable ring is drawn} -body {
    ring width 0.23
} -result ok
test ring-width-below {a ring just too narrow to contact stops the build} -body {
    ring width 0.225
} -match glob -result {error: parameter 'width'*below*}
test ring-type {an unknown ring type is refused} -body {
    ring type nwell
} -match glob -result {error: parameter 'type'*}
test ring-box {a box of three numbers is refused} -body {
    ring box {0 0 2}
} -match glob -result {error: parameter 'box'*}
test ring-box-small {a box too small to enclose anything is refused} -body {
    ring box {0 0 0.4 2}
} -match glob -result {error: parameter 'box'*}
test ring-net {a garbled net name is refused} -body {
    ring net 1VSS
} -match glob -result {error: parameter 'net'*}
test ring-missing {a missing parameter is named} -body {
    generate guard_ring.tcl {pw::guard_ring {cell r box {0 0 2 2} type ptap width 0.29}}
} -match glob -result {error: missing parameter 'net'}
test ring-garbled {a garbled dict fails} -body {
    generate guard_ring.tcl {pw::guard_ring {cell r box}}
} -match glob -result {error: *}
test ring-unknown {an unknown parameter is named} -body {
    ring colour blue
} -match glob -result {error: unknown parameter 'colour'}

# inverter pair
test pair-nominal {the test-cell sizing is drawn} -body {
    pair
} -result ok
test pair-finger-min {fingers of exactly the kit's minimum width are drawn} -body {
    pair wn 1.68
} -result ok
test pair-finger-below {NMOS fingers just below the kit's minimum stop the build} -body {
    pair wn 1.66
} -match glob -result {error: parameter 'wn'*below the kit's minimum*}
test pair-pfinger-below {PMOS fingers just below the kit's minimum stop the build} -body {
    pair wp 1.66
} -match glob -result {error: parameter 'wp'*below the kit's minimum*}
test pair-odd {an odd finger count per slot stops the build} -body {
    pair fingers 3
} -match glob -result {error: parameter 'fingers'*odd*}
test pair-four {four fingers per slot are drawn} -body {
    pair fingers 4 wn 3.44 wp 4.8
} -result ok
test pair-length {a gate just below 0.15 um stops the build} -body {
    pair l 0.145
} -match glob -result {error: parameter 'l'*below*}
test pair-ring {a ring just too narrow stops the build} -body {
    pair ring 0.225
} -match glob -result {error: parameter 'ring'*below*}
test pair-grid {a width that does not split on the grid stops the build} -body {
    pair wn 2.41
} -match glob -result {error: parameter 'wn'*grid*}
test pair-nets {two signals on one net are refused} -body {
    pair out_b OUTA
} -match glob -result {error: parameters 'gate_\*' and 'out_\*'*}
test pair-vss {a ground shared with the well is refused} -body {
    pair vss VDD
} -match glob -result {error: parameter 'vss' must differ*}
test pair-separate {a pull-up source apart from the well is drawn} -body {
    pair pullup VPU
} -result ok
test pair-missing {a missing parameter is named} -body {
    generate inverter_pair.tcl {pw::inverter_pair {cell p wn 2.4}}
} -match glob -result {error: missing parameter 'wp'}
test pair-garbled {a garbled dict fails} -body {
    generate inverter_pair.tcl {pw::inverter_pair {cell p wn}}
} -match glob -result {error: *}
test pair-number {a non-number width is refused} -body {
    pair wn wide
} -match glob -result {error: parameter 'wn' is not a number*}

cleanupTests
