# Guard-ring enclosure check on small flattened layouts
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join $root checks ring_enclosure.tcl]

proc enclosure {name} {
    global root
    set chan [open [file join $root tests cases ring_enclosure $name.mag] r]
    set text [read $chan]
    close $chan
    lassign [ring_enclosure::check [ring_enclosure::read_mag $text]] lines failures
    return $failures
}

test ring-closed {an nmos inside a closed p-tap ring passes} -body {
    enclosure closed
} -result 0
test ring-gap {a ring with a 2-unit gap fails} -body {
    enclosure gap
} -result 1
test ring-none {an nmos with no ring fails} -body {
    enclosure no_ring
} -result 1
test ring-type {an nmos inside an n-tap ring fails} -body {
    enclosure wrong_type
} -result 1
test ring-pmos {a pmos inside an n-tap ring passes} -body {
    enclosure pmos_ring
} -result 0
test ring-contacts {tap contacts close the ring as well as tap} -body {
    enclosure contacts
} -result 0
test ring-outside-first {one device outside the ring is caught when listed first} -body {
    enclosure outside_first
} -result 1
test ring-outside-last {one device outside the ring is caught when listed last} -body {
    enclosure outside_last
} -result 1
test ring-no-device {a layout with no transistor fails} -body {
    enclosure no_device
} -returnCodes error -match glob -result {*no transistor*}
test ring-unknown {an unknown layer fails} -body {
    enclosure unknown_layer
} -returnCodes error -match glob -result {*layer 'glass'*}
test ring-garbled {a garbled rectangle fails} -body {
    enclosure garbled
} -returnCodes error -match glob -result {*not understood*}
test ring-hierarchy {a layout that is not flat fails} -body {
    enclosure not_flat
} -returnCodes error -match glob -result {*not flat*}
test ring-cut {a file cut short fails} -body {
    enclosure cut_short
} -returnCodes error -match glob -result {*cut short*}
test ring-missing {a missing GDS fails} -body {
    ring_enclosure::main [file join $root build gds nothing.gds] nothing
} -returnCodes error -match glob -result {cannot read*}

cleanupTests
