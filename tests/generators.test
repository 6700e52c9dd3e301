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

# resistor array, read back from its saved cell
proc strip_array {args} {
    set params [dict merge {
        cell r length 8.32 strips 1 dummies 1 vss VSS ring 0.29
        resistors {{RA A1 A2} {RB B1 B2}}
    } $args]
    return [generate_cell resistor_array.tcl [list pw::resistor_array $params] r]
}

# rectangles of one layer in a .mag, in internal units
proc mag_rects {text layer} {
    set rects {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            set inside [expr {$name eq $layer}]
        } elseif {$inside && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            lappend rects [list $x1 $y1 $x2 $y2]
        }
    }
    return $rects
}

# rectangles grouped by strip, left to right, the end dummies left out
proc strip_columns {rects} {
    set columns {}
    foreach rect $rects {
        lassign $rect x1 - x2
        dict lappend columns [expr {$x1 + $x2}] $rect
    }
    set keys [lrange [lsort -integer [dict keys $columns]] 1 end-1]
    return [lmap key $keys {dict get $columns $key}]
}

proc mirrored {rects} {
    lsort [lmap rect $rects {
        lassign $rect x1 y1 x2 y2
        list [expr {-$x2}] $y1 [expr {-$x1}] $y2
    }]
}

# band of the top contact of each strip: inner when nearer the body
proc head_bands {text} {
    set heads [mag_rects $text xpolycontact]
    set bands {}
    foreach column [strip_columns [mag_rects $text viali]] {
        foreach contact $column {
            lassign $contact cx1 cy1 cx2 cy2
            if {$cy1 < 0} continue
            foreach head $heads {
                lassign $head hx1 hy1 hx2 hy2
                if {$hy1 > 0 && $hx1 <= $cx1 && $cx2 <= $hx2} {
                    lappend bands [expr {$cy1 - $hy1 < $hy2 - $cy2 ? "inner" : "outer"}]
                }
            }
        }
    }
    return $bands
}

proc mirror_check {mag} {
    set contacts [concat {*}[strip_columns [mag_rects $mag viali]]]
    list [llength $contacts] [head_bands $mag] [expr {[mirrored $contacts] eq [lsort $contacts]}]
}

# resistor array
test resistor-one-strip-mirror {with one strip the two resistors are mirror images, contacts and all} -body {
    lassign [strip_array strips 1] result mag
    list $result {*}[mirror_check $mag]
} -result {ok 4 {inner inner} 1}
test resistor-two-strip-bands {with two strips the first resistor keeps the outer band for its strap} -body {
    lassign [strip_array strips 2] result mag
    list $result {*}[mirror_check $mag]
} -result {ok 8 {outer inner outer inner} 0}

cleanupTests
