# hci_drivers layout: the table checks of its generator, its trunk plan and the built part
package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [info script]] helpers.tcl]
source [file join $root prim draw.tcl]
source [file join $root schematic hci_sensor.tcl]
source [file join $root blocks hci_drivers.tcl]

proc read_text {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

# a table of name -> {kind nets sizes}, as parts::table gives it
proc table {args} {
    set result {}
    foreach {name kind nets sizes} $args {
        dict set result $name [list $kind $nets $sizes]
    }
    return $result
}

# rows
test row-shape {devices of one shape share a row, two fingers a slot} -body {
    drivers::row [table Ma_s nfet {x g VSS VSS} {0.84 0.15 2} Mb_s nfet {y h x VSS} {1.68 0.15 4}] {Ma Mb} s
} -result {type n w 0.42 l 0.15 bulk VSS devices {{Ma_s g x VSS 1} {Mb_s h y x 2}}}
test row-width-first {a wider finger after the first device is refused} -body {
    drivers::row [table Ma_s nfet {x g VSS VSS} {0.84 0.15 2} Mb_s nfet {y h VSS VSS} {1 0.15 2}] {Ma Mb} s
} -returnCodes error -match glob -result {hci_drivers: Mb_s (nfet 0.5 0.15 VSS) cannot share a row with Ma (nfet 0.42 0.15 VSS)*}
test row-width-second {a narrower finger after the first device is refused as well} -body {
    drivers::row [table Ma_s nfet {x g VSS VSS} {1 0.15 2} Mb_s nfet {y h VSS VSS} {0.84 0.15 2}] {Ma Mb} s
} -returnCodes error -match glob -result {hci_drivers: Mb_s (nfet 0.42 0.15 VSS) cannot share a row with Ma (nfet 0.5 0.15 VSS)*}
test row-length {devices of two lengths cannot share a row} -body {
    drivers::row [table Ma_s pfet {x g VDD VDD} {1 0.15 2} Mb_s pfet {y h VDD VDD} {1 0.5 2}] {Ma Mb} s
} -returnCodes error -match glob -result {*cannot share a row*}
test row-body {devices on two bodies cannot share a row} -body {
    drivers::row [table Ma_s pfet {x g VDD VDD} {1 0.15 2} Mb_s pfet {y h vtl vtl} {1 0.15 2}] {Ma Mb} s
} -returnCodes error -match glob -result {*cannot share a row*}
test row-kind {an nfet and a pfet cannot share a row} -body {
    drivers::row [table Ma_s nfet {x g VSS VSS} {1 0.15 2} Mb_s pfet {y h VSS VSS} {1 0.15 2}] {Ma Mb} s
} -returnCodes error -match glob -result {*cannot share a row*}
test row-odd {an odd finger count is refused} -body {
    drivers::row [table Ma_s nfet {x g VSS VSS} {0.5 0.15 1}] {Ma} s
} -returnCodes error -match glob -result {hci_drivers: Ma_s has nf = 1, which is odd*}
test row-missing {a row device that the table lacks is named} -body {
    drivers::row [table Ma_s nfet {x g VSS VSS} {0.84 0.15 2}] {Ma Mb} s
} -returnCodes error -result {hci_drivers: the device table has no Mb_s}

# every device in one row
test coverage-complete {a table whose devices each sit in one row passes} -body {
    drivers::coverage [table Ma_s nfet {} {} Ma_r nfet {} {}] {a {Ma}}
} -result {}
test coverage-left-out {a device in no row is refused} -body {
    drivers::coverage [table Ma_s nfet {} {} Ma_r nfet {} {} Mb_s nfet {} {} Mb_r nfet {} {}] {a {Ma}}
} -returnCodes error -result {hci_drivers: Mb_r of the device table is in no row}
test coverage-twice {a device in two rows is refused} -body {
    drivers::coverage [table Ma_s nfet {} {} Ma_r nfet {} {}] {a {Ma} b {Ma}}
} -returnCodes error -result {hci_drivers: Ma_s is in two rows}
test coverage-unknown {a row device that the table lacks is refused} -body {
    drivers::coverage [table Ma_s nfet {} {} Ma_r nfet {} {}] {a {Ma Mc}}
} -returnCodes error -result {hci_drivers: the device table has no Mc_r}

# names of the two branches
test generic-names {branch nets lose their letter, shared nets keep their name} -body {
    lmap net {xa_s DRV_S IN_SN vtl SENSE_B} {drivers::generic $net}
} -result {xa DRV IN_N vtl SENSE_B}
test twin-names {each net of branch s has its twin in branch r} -body {
    lmap net {xa_s DRV_S IN_SN vtl SENSE_B} {drivers::twin $net}
} -result {xa_r DRV_R IN_RN vtl SENSE_B}

# Trunk plan: xa on both sides and a port nowhere, in two rows; pg in one
# row only and no port, so it stays in its row; DRV a port in one row; en
# shared. The stack spans -3 to 3 um.
set pins {
    {xa_s outer -2 -1 a} {xa_s inner 2 -5 b} {pg_s inner 2 -6 b}
    {DRV_S outer -2 -7 b} {en inner 2 -2 a} {VSS ring -2.5 -4 b}
}
test trunks-places {trunks take the order and wide nets an empty track on either side} -body {
    lassign [drivers::trunks $pins -3 3] trunks bridged inner
    list [dict get $trunks DRV_S] [dict get $trunks xa_s] [dict get $trunks en] \
        [dict get $trunks VSS] [dict exists $trunks pg_s] $inner
} -result {{outer -4.8} {outer -7.2 inner 4.8} {inner 6.4} {outer -8.8} 0 4}
test trunks-bridged {a net on both sides and every shared net cross the top} -body {
    lsort [lindex [drivers::trunks $pins -3 3] 1]
} -result {VSS en xa_s}
test trunks-order {two nets the other way round in the pin list keep the trunk order} -body {
    set swapped [list {en inner 2 -2 a} {DRV_S outer -2 -7 b} {xa_s inner 2 -5 b} {xa_s outer -2 -1 a}]
    lassign [drivers::trunks $swapped -3 3] trunks
    list [dict get $trunks DRV_S] [dict get $trunks xa_s] [dict get $trunks en]
} -result {{outer -4.8} {outer -7.2 inner 4.8} {inner 6.4}}
test trunks-unknown {a net outside the trunk order is refused} -body {
    drivers::trunks {{zz_s outer -2 -1 a} {zz_s outer -2 -3 b}} -3 3
} -returnCodes error -result {hci_drivers: net zz_s has no place in the trunk order}

# The device table as it stands must pass the checks that drivers::cells
# makes before it draws anything.
test table-twins {every device of the part has a matching twin and sits in one row} -body {
    set table [parts::table hci_drivers]
    parts::twins hci_drivers $table
    drivers::coverage $table $drivers::rows
    dict size $table
} -result 36
test table-rows {every row of both branches takes its devices at one shape} -body {
    set table [parts::table hci_drivers]
    set shapes {}
    foreach letter {s r} {
        foreach {name names} $drivers::rows {
            set row [drivers::row $table $names $letter]
            lappend shapes $name [dict get $row type] [dict get $row w] [dict get $row l] [dict get $row bulk]
        }
    }
    lrange $shapes 0 34
} -result {ps p 0.42 0.15 VDD ma p 1.0 0.15 vdds pl p 0.5 0.5 VDD mo p 0.5 0.15 vtl no n 0.42 0.15 VSS nm n 0.42 0.15 VSS nx n 0.42 0.15 VSS}

# the part, from the log that make writes next to its GDS
set build_log [file join $root build mag hci_drivers.log]

proc build_lines {path} {
    if {![file exists $path]} {
        error "no build/mag/hci_drivers.log: run make build/gds/hci_drivers.gds first"
    }
    regexp -all -inline -line {^hci_drivers: .*$} [read_text $path]
}

test build-log {the part builds and reports its area} -body {
    llength [lsearch -all -regexp [build_lines $build_log] {^hci_drivers: bbox .* area [0-9]+ um2$}]
} -result 1
test build-centred {the part is centred on the mirror axis} -body {
    set line [lsearch -inline -regexp [build_lines $build_log] {^hci_drivers: bbox }]
    if {![regexp {^hci_drivers: bbox (\S+) (\S+) (\S+) (\S+),} $line -> x1 y1 x2 y2]} {
        error "no bbox line in build/mag/hci_drivers.log"
    }
    expr {abs($x1 + $x2) < 1e-6}
} -result 1

cleanupTests
