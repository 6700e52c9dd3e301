# hci_integrator layout: the table checks of its generator and the built part
package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [info script]] helpers.tcl]
source [file join $root prim draw.tcl]
source [file join $root blocks hci_integrator.tcl]

proc read_text {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

# a FET as integrator::device gives it
proc fet {sizes {nets {d g VSS VSS}}} {
    dict create kind nfet nets $nets sizes $sizes
}

# twins
test twins-equal {twins of one kind and size pass} -body {
    integrator::twins [dict create Mn3_s {nfet {OUT_S d2_s VSS VSS} {4 1 4}} \
        Mn3_r {nfet {OUT_R d2_r VSS VSS} {4 1 4}}]
} -result {}
test twins-wide-s {a wider twin in branch s is refused, by name} -body {
    integrator::twins [dict create Mn3_s {nfet {OUT_S d2_s VSS VSS} {16 1 4}} \
        Mn3_r {nfet {OUT_R d2_r VSS VSS} {4 1 4}}]
} -returnCodes error -match glob -result {hci_integrator: Mn3_s and Mn3_r differ in kind or size (nfet 16 1 4, nfet 4 1 4)*}
test twins-wide-r {a wider twin in branch r is refused as well} -body {
    integrator::twins [dict create Mn3_s {nfet {OUT_S d2_s VSS VSS} {4 1 4}} \
        Mn3_r {nfet {OUT_R d2_r VSS VSS} {16 1 4}}]
} -returnCodes error -match glob -result {hci_integrator: Mn3_s and Mn3_r differ in kind or size (nfet 4 1 4, nfet 16 1 4)*}
test twins-kind {twins of different kind are refused} -body {
    integrator::twins [dict create Mp2_s {pfet {a b c d} {4 0.25 2}} Mp2_r {nfet {a b c d} {4 0.25 2}}]
} -returnCodes error -match glob -result {hci_integrator: Mp2_s and Mp2_r differ*}
test twins-missing {a device of branch s without its twin is refused} -body {
    integrator::twins [dict create Mcl_s {nfet {a b c d} {0.84 0.15 2}}]
} -returnCodes error -result {hci_integrator: the device table has no Mcl_r}

# device and slots
test device-missing {a device that the table lacks is named} -body {
    integrator::device {} Mp2_s
} -returnCodes error -result {hci_integrator: the device table has no Mp2_s}
test slots-odd {an odd finger count is refused} -body {
    integrator::slots [fet {3 1 3}]
} -returnCodes error -match glob -result {hci_integrator: nf = 3 is odd*}
test slots-split {W is split over the fingers, two to a slot} -body {
    integrator::slots [fet {4 1 4}]
} -result {1.0 1 2}

# the mirror row takes Mn2's finger width for both devices
test mirror-length {Mn2 and Mn3 of different length are refused} -body {
    integrator::mirror_row c [fet {2 1 2}] [fet {4 0.5 4}] {Mn2_s Mn3_s}
} -returnCodes error -result {hci_integrator: Mn2 and Mn3 need one length to share a row}
test mirror-width {an Mn3 width that is no whole number of Mn2's slots is refused} -body {
    integrator::mirror_row c [fet {2 1 2}] [fet {3 1 4}] {Mn2_s Mn3_s}
} -returnCodes error -match glob -result {hci_integrator: Mn3's W = 3 is no whole number of slots*}

# Cl's array
test cl-one {one unit a branch is A B in a dummy ring} -body {
    integrator::cl_pattern 1
} -result {{D D D D} {D A B D} {D D D D}}
test cl-two {two units a branch are A B B A} -body {
    integrator::cl_pattern 2
} -result {{D D D D D D} {D A B B A D} {D D D D D D}}
test cl-four {four units a branch repeat A B B A} -body {
    lindex [integrator::cl_pattern 4] 1
} -result {D A B B A A B B A D}
test cl-odd {an odd count above one is refused} -body {
    integrator::cl_pattern 3
} -returnCodes error -match glob -result {hci_integrator: Cl has 3 units*}

# The device table as it stands must pass the checks that integrator::cells
# makes before it draws anything.
source [file join $root schematic hci_sensor.tcl]

test table-twins {every device of the part has a matching twin} -body {
    set table [parts::table hci_integrator]
    integrator::twins $table
    lsort [dict keys $table]
} -result {Cc_r Cc_s Cl_r Cl_s Mcl_r Mcl_s Mn2_r Mn2_s Mn3_r Mn3_s Mp2_r Mp2_s Mpcharg_r Mpcharg_s Rb_r Rb_s}
test table-slots {every FET of the part has an even finger count} -body {
    set table [parts::table hci_integrator]
    lmap name {Mp2_s Mn2_s Mn3_s Mcl_s Mpcharg_s} {
        lindex [integrator::slots [integrator::device $table $name]] 2
    }
} -result {1 1 2 1 1}

# the part, from the log that make writes next to its GDS
set build_log [file join $root build mag hci_integrator.log]

proc build_lines {path} {
    if {![file exists $path]} {
        error "no build/mag/hci_integrator.log: run make build/gds/hci_integrator.gds first"
    }
    regexp -all -inline -line {^hci_integrator: .*$} [read_text $path]
}

test build-log {the part builds, reports its area and draws Mn3 at the table's finger count} -body {
    set lines [build_lines $build_log]
    list [llength [lsearch -all -regexp $lines {^hci_integrator: bbox }]] \
        [llength [lsearch -all -regexp $lines { drawn as }]]
} -result {1 0}
test build-centred {the part is centred on the mirror axis} -body {
    set line [lsearch -inline -regexp [build_lines $build_log] {^hci_integrator: bbox }]
    if {![regexp {^hci_integrator: bbox (\S+) (\S+) (\S+) (\S+),} $line -> x1 y1 x2 y2]} {
        error "no bbox line in build/mag/hci_integrator.log"
    }
    expr {abs($x1 + $x2) < 1e-6}
} -result 1

cleanupTests
