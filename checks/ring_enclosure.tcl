# Guard-ring enclosure of every transistor in a layout
# PW_GDS=build/gds/CELL.gds PW_CELL=CELL magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc checks/ring_enclosure.tcl

namespace eval ring_enclosure {
    # transistor layers of a flattened .mag and the tap each needs around it
    variable device_tap {
        nmos p nmoslvt p nnmos p
        pmos n pmoslvt n pmoshvt n pmosmvt n
    }
    variable tap_layers {
        p {psubdiff psubdiffcont}
        n {nsubdiff nsubdiffcont}
    }
    # layers that are read but play no part
    variable other_layers {
        checkpaint nwell pwell ndiff pdiff ndiffc pdiffc poly polycont locali viali
        metal1 via1 metal2 via2 metal3 via3 metal4 via4 metal5 labels properties
        xpolycontact ppolyres mimcap mimcapcontact mimcap2 mimcap2contact pnp npn
    }
}

proc ring_enclosure::bad {message} {
    return -code error -errorcode {RING_ENCLOSURE BAD_INPUT} $message
}

# rectangles by layer from the text of a .mag file
proc ring_enclosure::read_mag {text} {
    variable device_tap
    variable tap_layers
    variable other_layers
    set known [concat [dict keys $device_tap] {*}[dict values $tap_layers] $other_layers]
    set layers {}
    set layer {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || $line in {magic}} continue
        if {[regexp {^(tech|timestamp|magscale) } $line]} continue
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            if {$layer eq "end"} {
                return $layers
            }
            if {$layer ni $known} {
                bad "line $number: layer '$layer' is not one this check knows"
            }
            continue
        }
        if {$layer eq "labels" || $layer eq "properties"} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            if {$layer eq ""} {
                bad "line $number: a rectangle before any layer"
            }
            if {$x2 <= $x1 || $y2 <= $y1} {
                bad "line $number: an empty rectangle '$line'"
            }
            dict lappend layers $layer [list $x1 $y1 $x2 $y2]
            continue
        }
        if {[regexp {^use } $line]} {
            bad "line $number: the layout is not flat ('$line')"
        }
        if {$layer ne "checkpaint"} {
            bad "line $number: not understood: '$line'"
        }
    }
    bad "no '<< end >>' line: the file is cut short"
}

# Cells of a grid on every rectangle edge that no tap covers, reached from
# outside by a flood fill; a transistor is enclosed when none of its cells is.
proc ring_enclosure::enclosed {taps devices} {
    set xs {}
    set ys {}
    foreach rect [concat $taps $devices] {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]

    # the grid gets one spare cell of outside on every side
    set nx [expr {[llength $xs] + 1}]
    set ny [expr {[llength $ys] + 1}]
    set wall [dict create]
    foreach rect $taps {
        lassign $rect x1 y1 x2 y2
        set i1 [expr {[lsearch -sorted -integer -exact $xs $x1] + 1}]
        set i2 [expr {[lsearch -sorted -integer -exact $xs $x2] + 1}]
        set j1 [expr {[lsearch -sorted -integer -exact $ys $y1] + 1}]
        set j2 [expr {[lsearch -sorted -integer -exact $ys $y2] + 1}]
        for {set i $i1} {$i < $i2} {incr i} {
            for {set j $j1} {$j < $j2} {incr j} {
                dict set wall $i,$j 1
            }
        }
    }

    set reached [dict create 0,0 1]
    set queue [list {0 0}]
    while {[llength $queue]} {
        set next {}
        foreach cell $queue {
            lassign $cell i j
            foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                set a [expr {$i + $di}]
                set b [expr {$j + $dj}]
                if {$a < 0 || $b < 0 || $a > $nx || $b > $ny} continue
                if {[dict exists $reached $a,$b] || [dict exists $wall $a,$b]} continue
                dict set reached $a,$b 1
                lappend next [list $a $b]
            }
        }
        set queue $next
    }

    set result {}
    foreach rect $devices {
        lassign $rect x1 y1 x2 y2
        set i [expr {[lsearch -sorted -integer -exact $xs $x1] + 1}]
        set j [expr {[lsearch -sorted -integer -exact $ys $y1] + 1}]
        lappend result [expr {![dict exists $reached $i,$j]}]
    }
    return $result
}

# check every transistor of a flattened layout; returns {lines failures}
proc ring_enclosure::check {layers} {
    variable device_tap
    variable tap_layers
    set lines {}
    set failures 0
    set count 0
    foreach type {p n} {
        set taps {}
        foreach layer [dict get $tap_layers $type] {
            if {[dict exists $layers $layer]} {
                lappend taps {*}[dict get $layers $layer]
            }
        }
        foreach {layer tap} $device_tap {
            if {$tap ne $type || ![dict exists $layers $layer]} continue
            set devices [dict get $layers $layer]
            foreach rect $devices inside [enclosed $taps $devices] {
                incr count
                if {!$inside} {
                    incr failures
                    lappend lines "$layer at $rect (Magic units of 5 nm): no closed ${type}-tap ring around it"
                }
            }
        }
    }
    if {$count == 0} {
        bad "the layout holds no transistor"
    }
    lappend lines "$count transistor rectangles, $failures not enclosed"
    return [list $lines $failures]
}

proc ring_enclosure::main {gds cell} {
    if {![file readable $gds]} {
        bad "cannot read '$gds'"
    }
    set gds [file normalize $gds]
    set dir [file join [file dirname $gds] ring_enclosure_$cell]
    file delete -force $dir
    file mkdir $dir
    cd $dir
    magic::gds read $gds
    if {[cellname list exists $cell] ne $cell} {
        bad "'$gds' holds no cell '$cell'"
    }
    magic::load $cell
    magic::select top cell
    magic::flatten ${cell}_flat
    magic::load ${cell}_flat
    magic::save ${cell}_flat
    set chan [open ${cell}_flat.mag r]
    set text [read $chan]
    close $chan
    lassign [check [read_mag $text]] lines failures
    foreach line $lines {
        puts "ring enclosure $cell: $line"
    }
    return $failures
}

if {[info commands magic::gds] ne "" && [info exists ::env(PW_GDS)]} {
    set status 0
    if {![info exists ::env(PW_CELL)]} {
        puts stderr "ring enclosure: PW_CELL is not set"
        set status 2
    } elseif {[catch {ring_enclosure::main $::env(PW_GDS) $::env(PW_CELL)} failures options]} {
        puts stderr "ring enclosure: error: $failures"
        set status 2
    } elseif {$failures > 0} {
        set status 1
    }
    puts "ring enclosure: [lindex {PASS FAIL ERROR} $status]"
    exit $status
}
