# hci_bias layout: the table checks of its generator, its trunk plan and the built part
package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [info script]] helpers.tcl]
source [file join $root prim draw.tcl]
source [file join $root schematic hci_sensor.tcl]
source [file join $root blocks hci_bias.tcl]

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
test row-shape {devices of one shape share a row, slots of the row's fingers} -body {
    bias::row [table Ma nfet {x g VSS VSS} {0.84 0.15 2} Mb nfet {y h x VSS} {1.68 0.15 4}] {Ma Mb} 2
} -result {type n w 0.42 l 0.15 bulk VSS fingers 2 devices {{Ma g x VSS 1} {Mb h y x 2}}}
test row-four-fingers {a slot of four fingers halves the slot count} -body {
    dict get [bias::row [table Mh pfet {d g VDD VDD} {400 0.5 80}] {Mh} 4] devices
} -result {{Mh g d VDD 20}}
test row-slots {a finger count that is no whole number of slots is refused} -body {
    bias::row [table Mh pfet {d g VDD VDD} {10 0.5 6}] {Mh} 4
} -returnCodes error -result {hci_bias: Mh has nf = 6, which is no whole number of slots of 4 fingers}
test row-width-first {a wider finger after the first device is refused} -body {
    bias::row [table Ma nfet {x g VSS VSS} {0.84 0.15 2} Mb nfet {y h VSS VSS} {1 0.15 2}] {Ma Mb} 2
} -returnCodes error -match glob -result {hci_bias: Mb (nfet 0.5 0.15 VSS) cannot share a row with Ma (nfet 0.42 0.15 VSS)*}
test row-width-second {a narrower finger after the first device is refused as well} -body {
    bias::row [table Ma nfet {x g VSS VSS} {1 0.15 2} Mb nfet {y h VSS VSS} {0.84 0.15 2}] {Ma Mb} 2
} -returnCodes error -match glob -result {hci_bias: Mb (nfet 0.42 0.15 VSS) cannot share a row with Ma (nfet 0.5 0.15 VSS)*}
test row-body {devices on two bodies cannot share a row} -body {
    bias::row [table Ma pfet {x g VDD VDD} {1 0.25 2} Mb pfet {y h vdds vdds} {1 0.25 2}] {Ma Mb} 2
} -returnCodes error -match glob -result {*cannot share a row*}
test row-kind {a resistor cannot sit in a transistor row} -body {
    bias::row [table Ra res {a b} {200}] {Ra} 2
} -returnCodes error -result {hci_bias: Ra is a res, not a transistor}
test row-missing {a row device that the table lacks is named} -body {
    bias::row [table Ma nfet {x g VSS VSS} {0.84 0.15 2}] {Ma Mb} 2
} -returnCodes error -result {hci_bias: the device table has no Mb}

# every device in one cell
proc with_cells {rows arrays decoupling script} {
    set saved [list $bias::rows $bias::arrays $bias::decoupling]
    set bias::rows $rows
    set bias::arrays $arrays
    set bias::decoupling $decoupling
    try {
        uplevel 1 $script
    } finally {
        lassign $saved bias::rows bias::arrays bias::decoupling
    }
}
test coverage-complete {a table whose devices each sit in one cell passes} -body {
    with_cells {a {2 {Ma}}} {r {8 {Ra} 90}} {Ca} {
        bias::coverage [table Ma nfet {} {} Ra res {} {} Ca mim {} {}]
    }
} -result {}
test coverage-left-out {a device in no cell is refused} -body {
    with_cells {a {2 {Ma}}} {} {Ca} {
        bias::coverage [table Ma nfet {} {} Mb nfet {} {} Ca mim {} {}]
    }
} -returnCodes error -result {hci_bias: Mb of the device table is in no cell}
test coverage-twice {a device in two cells is refused} -body {
    with_cells {a {2 {Ma}} b {2 {Ma}}} {} {} {
        bias::coverage [table Ma nfet {} {}]
    }
} -returnCodes error -result {hci_bias: Ma is placed twice}
test coverage-unknown {a cell device that the table lacks is refused} -body {
    with_cells {a {2 {Ma Mc}}} {} {} {
        bias::coverage [table Ma nfet {} {}]
    }
} -returnCodes error -result {hci_bias: the device table has no Mc}

# turned resistor arrays: their ends come to the left at 90 and to the right at 270
test turn-90 {a point below the array goes to the left, one at its right goes down} -body {
    list [bias::turn 1 -10 90] [bias::turn 8 0 90]
} -result {{-10 -1} {0 -8}}
test turn-270 {the same points go to the right and up} -body {
    list [bias::turn 1 -10 270] [bias::turn 8 0 270]
} -result {{10 1} {0 8}}
test array-cell {the ends and the ring corner of a turned array, and its box} -body {
    set result {
        bbox {-8 -16.83 8 16.17}
        pins {A {layer m2 box {-6.4 -16.83 -6.0 -16.51}} VSS {layer m1 box {-8 -0.3 -7.71 0.3}}}
    }
    set cell [bias::array_cell $result VSS 90]
    list [dict get $cell bbox] [lmap pin [dict get $cell pins] {
        lassign $pin net kind x y
        list $net $kind [format %.3f $x] [format %.3f $y]
    }]
} -result {{-16.83 -8 16.17 8} {{A m2 -16.670 6.200} {VSS via1 -16.025 7.855}}}

# Trunk plan: cell a alone in the first band, b and c side by side below it.
# x leaves a on the left and b on the left further out, so it takes two
# trunks; z joins b and c in the room between them on one trunk.
set plan_cells {
    a {bbox {-3 -1 3 1} pins {} angle 0}
    b {bbox {-2 -1 2 1} pins {} angle 0}
    c {bbox {-2 -1 2 1} pins {} angle 0}
}
set plan_place {a {0 0} b {-4 -4} c {4 -4}}
set plan_pins {
    {x via1 -3 0 a left} {y via1 3 0 a right}
    {x via1 -6 -4 b left} {z via1 -2 -4 b right} {z via1 2 -4.5 c left}
}
proc with_bands {bands script} {
    set saved $bias::bands
    set bias::bands $bands
    try {
        uplevel 1 $script
    } finally {
        set bias::bands $saved
    }
}
test trunks-places {trunks sit a margin from their cell, and a net in reach shares one} -body {
    with_bands {{a} {b c}} {
        lassign [bias::trunks $plan_cells $plan_place $plan_pins] trunks reach
        list $trunks [lmap pin $reach {lindex $pin end}]
    }
} -result {{{x -4.0} {y 4.0} {x -7.0} {z -1.0}} {-4.0 4.0 -7.0 -1.0 -1.0}}
test trunks-pitch {a trunk keeps a pitch from another net's trunk} -body {
    with_bands {{a} {b c}} {
        set pins [linsert $plan_pins 2 {w via1 -3 -0.5 a left}]
        lindex [bias::trunks $plan_cells $plan_place $pins] 0
    }
} -result {{x -4.0} {y 4.0} {w -4.8} {x -7.0} {z -1.0}}
test trunks-room {a fourth net in a room of three places is refused} -body {
    with_bands {{b c}} {
        set pins {
            {p via1 -2 -4 b right} {q via1 -2 -4.5 b right} {r via1 -2 -5 b right} {s via1 -2 -5.5 b right}
        }
        bias::trunks $plan_cells $plan_place $pins
    }
} -returnCodes error -result {hci_bias: no room for a trunk of s beside b}

# stubs of two nets
test clear-apart {stubs half a micron apart pass} -body {
    bias::clear {{a 0 0 5} {b 0.5 3 8}}
} -result {}
test clear-cross {stubs of two nets closer than that are refused, either way round} -body {
    list [catch {bias::clear {{a 0 0 5} {b 0.49 3 8}}} first] $first \
        [catch {bias::clear {{b 0.49 3 8} {a 0 0 5}}} second] $second
} -result {1 {hci_bias: the stubs of a and b cross at y = 0} 1 {hci_bias: the stubs of b and a cross at y = 0.49}}
test clear-same-net {stubs of one net may overlap} -body {
    bias::clear {{a 0 0 5} {a 0.2 3 8}}
} -result {}

# The device table as it stands must pass the checks that bias::cells
# makes before it draws anything.
test table-cells {every device of the part sits in one cell} -body {
    set table [parts::table hci_bias]
    bias::coverage $table
    dict size $table
} -result 25
test table-rows {every row takes its devices at one shape} -body {
    set table [parts::table hci_bias]
    set shapes {}
    foreach {name spec} $bias::rows {
        lassign $spec fingers names
        set row [bias::row $table $names $fingers]
        lappend shapes [list $name [dict get $row type] [dict get $row w] [dict get $row l] [dict get $row bulk]]
    }
    set shapes
} -result {{hdr p 5.0 0.5 VDD} {rep p 4.0 0.25 vdds} {mirror n 0.5 2 VSS} {pair n 1.0 1 VSS} {load p 1.0 1 VDD} {hold p 0.42 0.15 VDD} {switch n 0.42 0.15 VSS} {inverter p 0.5 0.5 VDD}}

# the part, from the log that make writes next to its GDS
set build_log [file join $root build mag hci_bias.log]

proc build_lines {path} {
    if {![file exists $path]} {
        error "no build/mag/hci_bias.log: run make build/gds/hci_bias.gds first"
    }
    regexp -all -inline -line {^hci_bias: .*$} [read_text $path]
}

test build-log {the part builds and reports its area} -body {
    llength [lsearch -all -regexp [build_lines $build_log] {^hci_bias: bbox .* area [0-9]+ um2$}]
} -result 1
test build-exits {VDDS leaves by two exits mirrored about the axis} -body {
    set line [lsearch -inline -regexp [build_lines $build_log] {^hci_bias: vdds exits }]
    if {![regexp {x = (\S+) and (\S+) um} $line -> left right]} {
        error "no vdds exit line in build/mag/hci_bias.log"
    }
    list [expr {abs($left + $right) < 1e-6}] [expr {$right > 0}]
} -result {1 1}

test build-straps {VDD reaches the header's ring on two straps mirrored about the axis} -body {
    set line [lsearch -inline -regexp [build_lines $build_log] {^hci_bias: VDD straps }]
    if {![regexp {x = (\S+) and (\S+) um} $line -> left right]} {
        error "no VDD strap line in build/mag/hci_bias.log"
    }
    list [expr {abs($left + $right) < 1e-6}] [expr {$right > 0}]
} -result {1 1}

# ring sides
test free-spans {a side keeps half a micron from each pin height, in any order} -body {
    list [bias::free_spans 0 5 {2}] [bias::free_spans 0 5 {4 1}] [bias::free_spans 0 5 {1 4}]
} -result {{{0 1.5} {2.5 5}} {{1.5 3.5}} {{1.5 3.5}}}
test free-spans-short {pieces shorter than a micron are dropped, one of exactly a micron kept} -body {
    list [bias::free_spans 0 5 {0.9 2.2 3.5 4.6}] [bias::free_spans 0 5 {1.5}] [bias::free_spans 0 5 {1.49}]
} -result {{} {{0 1.0} {2.0 5}} {{1.99 5}}}
test trunks-blocked {a blocked place is skipped like another net's trunk} -body {
    with_bands {{a}} {
        lindex [bias::trunks $plan_cells $plan_place {{x via1 -3 0 a left}} {-4.0}] 0
    }
} -result {{x -4.8}}

# The buffer's input pair is a common-centroid row, but its nets are no
# twins: Mo2 is diode-connected, so vtl has a gate track as well as a drain
# track, and vtl runs on to the tie, the decoupling and both drivers.
test buffer-pair-match {the buffer pair's drain and gate nets match within 0.1 fF} -body {
    set netlist [file join $root build extracted hci_bias.spice]
    if {![file exists $netlist]} {
        error "no build/extracted/hci_bias.spice: run signoff extract signoff/hci_sensor.toml hci_bias first"
    }
    exec [info nameofexecutable] [file join $root checks net_match.tcl] $netlist \
        -pair drain oa vtl -pair gate vref vtl -limit 0.1 \
        -switch SENSE_B -switch en -switch PRE_B -switch clamp
} -match glob -result {*PASS}

cleanupTests
