# MiM array: parameter checks in Magic, and the capacitance against a hand value
package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [info script]] helpers.tcl]

proc mim {args} {
    set params [dict merge {
        cell m unit 5 pattern {{D D D D D D} {D A B B A D} {D D D D D D}}
        nets {A CA B CB} bottom VSS shield VSS
    } $args]
    return [generate mim_array.tcl [list pw::mim_array $params]]
}

# unit size
test mim-nominal {the test-cell array is drawn} -body {
    mim unit 15.65
} -result ok
test mim-unit-min {a unit of the kit's smallest side is drawn} -body {
    mim unit 2.0
} -result ok
test mim-unit-below {a unit just below the smallest side stops the build} -body {
    mim unit 1.995
} -match glob -result {error: parameter 'unit'*below*}
test mim-unit-max {a unit of the kit's largest side is drawn} -body {
    mim unit 30.0
} -result ok
test mim-unit-above {a unit just above the largest side stops the build} -body {
    mim unit 30.005
} -match glob -result {error: parameter 'unit'*above*}
test mim-unit-wl {a unit given as w and l is drawn} -body {
    mim unit {4 6}
} -result ok
test mim-unit-l-below {a unit length just below the smallest side stops the build} -body {
    mim unit {6 1.995}
} -match glob -result {error: parameter 'unit'*below*}
test mim-unit-grid {a unit off the grid stops the build} -body {
    mim unit 5.002
} -match glob -result {error: parameter 'unit'*grid*}
test mim-unit-number {a unit that is no number stops the build} -body {
    mim unit wide
} -match glob -result {error: parameter 'unit' is not a number*}
test mim-unit-three {a unit of three numbers stops the build} -body {
    mim unit {4 5 6}
} -match glob -result {error: parameter 'unit'*}

# pattern
test mim-pattern-empty {an empty pattern stops the build} -body {
    mim pattern {}
} -match glob -result {error: parameter 'pattern'*}
test mim-pattern-empty-row {an empty row stops the build} -body {
    mim pattern {{D D D} {} {D D D}}
} -match glob -result {error: parameter 'pattern' row 2 is empty*}
test mim-pattern-ragged {rows of different lengths stop the build} -body {
    mim pattern {{D D D D} {D A B D} {D D D}}
} -match glob -result {error: parameter 'pattern' row 3 has 3 units*}
test mim-pattern-letter {an unknown letter stops the build} -body {
    mim pattern {{D D D D D D} {D A C B A D} {D D D D D D}}
} -match glob -result {error: parameter 'pattern' holds letter 'C'*}
test mim-pattern-word {a row written as one word stops the build} -body {
    mim pattern {DDDDDD DABBAD DDDDDD}
} -match glob -result {error: parameter 'pattern' row 1 holds 'DDDDDD'*}
test mim-pattern-ring {a capacitor unit on the outer ring stops the build} -body {
    mim pattern {{D D D D D D} {A D B B A D} {D D D D D D}}
} -match glob -result {error: parameter 'pattern'*outer ring*}
test mim-pattern-small {a pattern too small for a dummy ring stops the build} -body {
    mim pattern {{D D} {D D}} nets {}
} -match glob -result {error: parameter 'pattern' is 2 by 2*}
test mim-pattern-dummies {a pattern of dummies only stops the build} -body {
    mim pattern {{D D D} {D D D} {D D D}}
} -match glob -result {error: parameter 'pattern' holds dummies only}
test mim-pattern-cross {three top-plate nets, which would have to cross, stop the build} -body {
    mim pattern {{D D D D D} {D A B C D} {D D D D D}} nets {A CA B CB C CC}
} -match glob -result {error: parameter 'pattern' holds 3 capacitors*crossing*}
test mim-pattern-two-rows {an ABBA BAAB pattern is drawn} -body {
    mim pattern {{D D D D D D} {D A B B A D} {D B A A B D} {D D D D D D}}
} -result ok
test mim-pattern-inner-dummy {a dummy inside the array is drawn} -body {
    mim pattern {{D D D D D} {D A D B D} {D D D D D} {D B A B D} {D D D D D}}
} -result ok
test mim-pattern-one-net {a single capacitor is drawn} -body {
    mim pattern {{D D D D} {D A A D} {D A A D} {D D D D}} nets {A CL}
} -result ok

test mim-pattern-open {without a dummy ring, a unit below one dummy is drawn} -body {
    mim pattern {{D} {A}} nets {A CC} dummies none
} -result ok
test mim-pattern-open-top {without a dummy ring, a unit in the first row stops the build} -body {
    mim pattern {{A} {D}} nets {A CC} dummies none
} -match glob -result {error: parameter 'pattern' holds capacitors in row 1*}
test mim-pattern-open-bottom {without a dummy ring, a second net in the last row stops the build} -body {
    mim pattern {{D D} {A B}} dummies none
} -match glob -result {error: parameter 'pattern' holds capacitors in row 2*second net*}
test mim-pattern-open-two {without a dummy ring, two nets between dummy rows are drawn} -body {
    mim pattern {{D D} {A B} {D D}} dummies none
} -result ok
test mim-dummies-word {a dummies value other than ring or none stops the build} -body {
    mim dummies some
} -match glob -result {error: parameter 'dummies' must be ring or none*}

# nets
test mim-nets-name {a bad top-plate net name stops the build} -body {
    mim nets {A 1CA B CB}
} -match glob -result {error: parameter 'nets' maps A to '1CA'*}
test mim-nets-dummy {the dummy letter as a net key stops the build} -body {
    mim nets {A CA B CB D CD}
} -match glob -result {error: parameter 'nets' has key 'D'*}
test mim-nets-same {two letters on one net stop the build} -body {
    mim nets {A CA B CA}
} -match glob -result {error: parameter 'nets' maps two letters to one net*}
test mim-nets-bottom {a top plate on the bottom net stops the build} -body {
    mim nets {A CA B VSS}
} -match glob -result {error: parameter 'nets' maps B to VSS*}
test mim-nets-unused {a letter that the pattern does not use stops the build} -body {
    mim pattern {{D D D} {D A D} {D D D}}
} -match glob -result {error: parameter 'nets' names letter 'B'*}
test mim-nets-garbled {a garbled nets dict stops the build} -body {
    mim nets {A CA B}
} -match glob -result {error: parameter 'nets'*}
test mim-bottom-name {a bad bottom net name stops the build} -body {
    mim bottom 0V
} -match glob -result {error: parameter 'bottom' is not a net name*}
test mim-shield-name {a bad shield net name stops the build} -body {
    mim shield {V SS}
} -match glob -result {error: parameter 'shield' is not a net name*}
test mim-shield-top {a shield on a top-plate net stops the build} -body {
    mim bottom VBOT shield CA
} -match glob -result {error: parameter 'nets' maps A to CA*}
test mim-floating {a bottom net apart from the shield is drawn} -body {
    mim unit 15.65 bottom VBOT shield VSS
} -result ok
test mim-floating-two-rows {a floating bottom under two capacitor rows is drawn} -body {
    mim pattern {{D D D D D D} {D A B B A D} {D B A A B D} {D D D D D D}} bottom N1 shield VSS
} -result ok
test mim-plane-frame {a floating bottom over a plane kept to a frame is drawn} -body {
    mim unit 15.65 bottom VBOT shield VSS plane frame
} -result ok
test mim-plane-full {the full plane, the default, given by name is drawn} -body {
    mim plane full
} -result ok
test mim-plane-bad {a plane that is neither full nor frame stops the build} -body {
    mim plane half
} -match glob -result {error: parameter 'plane' must be full or frame, not 'half'}

# dict
test mim-missing {a missing parameter is named} -body {
    generate mim_array.tcl {pw::mim_array {cell m unit 5 pattern {{D D D} {D A D} {D D D}} nets {A CA} bottom VSS}}
} -match glob -result {error: missing parameter 'shield'}
test mim-garbled {a garbled dict fails} -body {
    generate mim_array.tcl {pw::mim_array {cell m unit}}
} -match glob -result {error: *}
test mim-unknown {an unknown parameter is named} -body {
    mim colour blue
} -match glob -result {error: unknown parameter 'colour'}

# Hand value of one capacitor of the test cell: two units of 15.65 um square.
# The sign-off benches use the kit's combined cap_mim_m3_1 model, where
# C = sw_cap_mim_ca * (w + sw_cap_mim_dw) * (l + sw_cap_mim_dw), with
# sw_cap_mim_ca = 2e-15 F/um2 and sw_cap_mim_dw = 0.15 um at the nominal corner.
# Expanded, that is an area term, a perimeter term of sw_cap_mim_ca * dw / 2
# per um of edge and a small corner term.
proc mim_hand_pf {} {
    set units 2
    set w 15.65
    set l 15.65
    set area_ff 2.0
    set dw 0.15
    set perimeter_ff [expr {$area_ff * $dw / 2.0}]
    set unit_ff [expr {$area_ff * $w * $l + $perimeter_ff * 2.0 * ($w + $l) + $area_ff * $dw * $dw}]
    return [expr {$units * $unit_ff / 1000.0}]
}

proc mim_compare {row} {
    set hand [mim_hand_pf]
    set simulated [signoff_value $row tt]
    set error [expr {abs($simulated - $hand) / $hand}]
    if {$error > 0.10} {
        return [format "%s at tt = %.4f pF (signoff run signoff/primitives.toml, file values.csv), hand value %.4f pF, off by %.1f%%" \
            $row $simulated $hand [expr {100 * $error}]]
    }
    return ok
}

test mim-hand-a {CA at tt agrees with the hand value within 10%} -body {
    mim_compare mim_c_a
} -result ok
test mim-hand-b {CB at tt agrees with the hand value within 10%} -body {
    mim_compare mim_c_b
} -result ok

cleanupTests
