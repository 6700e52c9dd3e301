# Resistor strip array: parameter checks and resistance against the kit's model
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

proc array_call {args} {
    set params [dict merge {
        cell r length 8.32 strips 4 dummies 1 vss VSS ring 0.29
        resistors {{RA A1 A2} {RB B1 B2}}
    } $args]
    return [generate resistor_array.tcl [list pw::resistor_array $params]]
}

test resistor-nominal {the R1 pair is drawn} -body {
    array_call
} -result ok
test resistor-length-min {the shortest strip is drawn} -body {
    array_call length 0.5
} -result ok
test resistor-length-below {a strip just below 0.5 um stops the build} -body {
    array_call length 0.495
} -match glob -result {error: parameter 'length'*below*}
test resistor-strips {zero strips stop the build} -body {
    array_call strips 0
} -match glob -result {error: parameter 'strips'*below*}
test resistor-odd {an odd strip count is drawn} -body {
    array_call strips 3
} -result ok
test resistor-one {a single resistor is drawn} -body {
    array_call resistors {{RA A1 A2}}
} -result ok
test resistor-three {three resistors are refused} -body {
    array_call resistors {{RA A1 A2} {RB B1 B2} {RC C1 C2}}
} -match glob -result {error: parameter 'resistors'*}
test resistor-shape {a resistor without two ends is refused} -body {
    array_call resistors {{RA A1}}
} -match glob -result {error: parameter 'resistors'*}
test resistor-shared {an end on the vss net is refused} -body {
    array_call resistors {{RA A1 VSS} {RB B1 B2}}
} -match glob -result {error: parameter 'resistors' repeats*}
test resistor-name {a garbled net name is refused} -body {
    array_call resistors {{RA A1 2A} {RB B1 B2}}
} -match glob -result {error: parameter 'resistors' holds a bad name*}
test resistor-ring {a ring just too narrow stops the build} -body {
    array_call ring 0.225
} -match glob -result {error: parameter 'ring'*below*}
test resistor-missing {a missing parameter is named} -body {
    generate resistor_array.tcl {pw::resistor_array {cell r length 8.32}}
} -match glob -result {error: missing parameter 'strips'}
test resistor-garbled {a garbled dict fails} -body {
    generate resistor_array.tcl {pw::resistor_array {cell r length}}
} -match glob -result {error: *}

# Hand value from sky130_fd_pr__res_high_po at tt: every strip is a head
# of rhead_ps / (weff + 0.1558) and a body of rs * (l + 0.247) / weff, with
# weff = w + rbody_dw - 0.0672 * (0.69 - w), rbody_dw = -0.001 (sw_polycd = 0),
# rs = sw_sky130_fd_pr__res_high_po_rs = 325 ohm/sq, rhead_ps = 345.8312 ohm,
# and the body follows tc1 = 0.514e-3, tc2 = 0.122e-5 about tnom = 30 C.
proc hand_kohm {strips length temp} {
    set w 0.35
    set weff [expr {$w - 0.001 - 0.0672 * (0.69 - $w)}]
    set dt [expr {$temp - 30.0}]
    set body [expr {325.0 * ($length + 0.247) / $weff * (1 + 0.514e-3 * $dt + 0.122e-5 * $dt * $dt)}]
    set head [expr {345.8312 / ($weff + 0.1558)}]
    return [expr {$strips * ($body + $head) / 1000.0}]
}

test resistor-hand {the simulated resistance at tt agrees with the model by hand within 10%} -body {
    set simulated [signoff_value r_value tt]
    set hand [hand_kohm 4 8.32 27]
    set error [expr {abs($simulated - $hand) / $hand}]
    if {$error > 0.10} {
        error "r_value $simulated kohm (signoff run signoff/primitives.toml, values.csv) against $hand kohm by hand"
    }
    format %.3f $hand
} -result 36.965

cleanupTests
