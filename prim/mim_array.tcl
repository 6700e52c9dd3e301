# Shielded MiM array: cap_mim_m3_1 units in a grid, a dummy ring, a met2 ground plane and a shield ring

source [file join [file dirname [info script]] draw.tcl]

namespace eval pw {
    # unit side limits of the kit's own cap_mim_m3_1 generator (um)
    variable mim_min_side 2.0
    variable mim_max_side 30.0

    # grid gaps between units, and the inset of the contact and its met4 from the cap edge
    variable mim_column_gap 1.2
    variable mim_row_gap 2.0
    variable mim_wire_space 0.6
    variable mim_contact_inset 0.2
    variable mim_plate_inset 0.195

    # The contact is a strip, not the whole unit, because Magic counts met4 over the
    # cap as met4-to-met3 wiring that the real top plate screens off.
    variable mim_contact_width 1.6

    # routing widths and distances from the array edge (um)
    variable mim_wire 1.0
    variable mim_sheet_margin 0.8
    variable mim_wire_end 0.6
    variable mim_trunk_inner 1.2
    variable mim_ring_inner 2.8
    variable mim_ring_width 1.2
}

# pattern shape, with D for a dummy unit and other letters for capacitors.
# With dummies ring the outer units must all be dummies; with none, every row
# that holds capacitors only needs the gaps that its wires run in: one above
# it for the first net and, with two nets, one below it for the second.
proc pw::mim_pattern {pattern {dummies ring} {nets 1}} {
    if {[catch {llength $pattern} rows] || $rows == 0} {
        error "parameter 'pattern' must be a list of rows of letters, not '$pattern'"
    }
    set columns {}
    set index 0
    foreach row $pattern {
        incr index
        if {[catch {llength $row} count] || $count == 0} {
            error "parameter 'pattern' row $index is empty or not a list: '$row'"
        }
        foreach letter $row {
            if {![regexp {^[A-Z]$} $letter]} {
                error "parameter 'pattern' row $index holds '$letter', not one capital letter"
            }
        }
        if {$columns eq ""} {
            set columns $count
        } elseif {$count != $columns} {
            error "parameter 'pattern' row $index has $count units, the first row has $columns"
        }
    }
    if {$dummies eq "none"} {
        for {set r 0} {$r < $rows} {incr r} {
            if {[llength [lsearch -all -not -exact [lindex $pattern $r] D]] == 0} {
                continue
            }
            if {$r == 0} {
                error "parameter 'pattern' holds capacitors in row 1, which has no gap above it for its wire"
            }
            if {$nets > 1 && $r == $rows - 1} {
                error "parameter 'pattern' holds capacitors in row $rows, which has no gap below it for the second net's wire"
            }
        }
        return [list $rows $columns]
    }
    if {$rows < 3 || $columns < 3} {
        error "parameter 'pattern' is $rows by $columns; a ring of dummies needs at least 3 by 3"
    }
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set letter [lindex $pattern $r $c]
            set edge [expr {$r == 0 || $c == 0 || $r == $rows - 1 || $c == $columns - 1}]
            if {$edge && $letter ne "D"} {
                error "parameter 'pattern' holds '$letter' at row [expr {$r + 1}], column [expr {$c + 1}] on the outer ring, which must be dummies (D)"
            }
        }
    }
    return [list $rows $columns]
}

proc pw::mim_array {params} {
    variable mim_min_side
    variable mim_max_side
    variable mim_column_gap
    variable mim_row_gap
    variable mim_wire_space
    variable mim_contact_inset
    variable mim_plate_inset
    variable mim_contact_width
    variable mim_wire
    variable mim_sheet_margin
    variable mim_wire_end
    variable mim_trunk_inner
    variable mim_ring_inner
    variable mim_ring_width
    # plane and dummies are optional
    if {![catch {dict merge {plane full dummies ring} $params} merged]} {
        set params $merged
    }
    pw::require $params {cell unit pattern nets bottom shield plane dummies}
    set cell [pw::netname $params cell]
    set plane [dict get $params plane]
    if {$plane ni {full frame}} {
        error "parameter 'plane' must be full or frame, not '$plane'"
    }
    set bottom [pw::netname $params bottom]
    set shield [pw::netname $params shield]

    # unit: one side for a square, or {w l}
    set unit [dict get $params unit]
    if {[catch {llength $unit} count] || $count < 1 || $count > 2} {
        error "parameter 'unit' must be a side or {w l} in um, not '$unit'"
    }
    if {$count == 1} {
        lappend unit $unit
    }
    set sides {}
    foreach value $unit {
        lappend sides [pw::number [dict create unit $value] unit $mim_min_side $mim_max_side]
    }
    lassign $sides w l

    # pattern and nets; dummies is ring (the default) or none
    set dummies [dict get $params dummies]
    if {$dummies ni {ring none}} {
        error "parameter 'dummies' must be ring or none, not '$dummies'"
    }
    # the pattern is checked first, with the count of nets where they read as a dict
    set nets [dict get $params nets]
    if {[catch {dict size $nets} count]} {
        set count 1
    }
    lassign [pw::mim_pattern [dict get $params pattern] $dummies $count] rows columns
    set pattern [dict get $params pattern]
    if {[catch {dict size $nets} size] || $size == 0} {
        error "parameter 'nets' must map letters to top-plate nets, not '$nets'"
    }
    dict for {letter net} $nets {
        if {![regexp {^[A-Z]$} $letter] || $letter eq "D"} {
            error "parameter 'nets' has key '$letter'; keys are capital letters other than D"
        }
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
            error "parameter 'nets' maps $letter to '$net', not a net name"
        }
        if {$net in [list $bottom $shield]} {
            error "parameter 'nets' maps $letter to $net, which is also the bottom or shield net"
        }
    }
    if {[llength [lsort -unique [dict values $nets]]] != $size} {
        error "parameter 'nets' maps two letters to one net: $nets"
    }
    set used {}
    foreach row $pattern {
        foreach letter $row {
            if {$letter eq "D"} continue
            if {![dict exists $nets $letter]} {
                error "parameter 'pattern' holds letter '$letter', which 'nets' does not name"
            }
            if {$letter ni $used} {
                lappend used $letter
            }
        }
    }
    if {[llength $used] == 0} {
        error "parameter 'pattern' holds dummies only"
    }
    foreach letter [dict keys $nets] {
        if {$letter ni $used} {
            error "parameter 'nets' names letter '$letter', which the pattern does not use"
        }
    }
    if {$size > 2} {
        error "parameter 'pattern' holds $size capacitors ([dict keys $nets]); only two top-plate nets can leave on met4 without crossing, one at each side"
    }
    set joined [expr {$bottom eq $shield}]

    # Every row with capacitor units gets a wire of the first net above it and one of
    # the second net below it, so both nets always have the same wiring. The first
    # net leaves at the left edge, the second at the right.
    set order [dict keys $nets]
    set second [expr {[llength $order] == 2}]
    set busy {}
    foreach row $pattern {
        lappend busy [expr {[llength [lsearch -all -not -exact $row D]] > 0}]
    }

    # gaps: a gap holding two wires is widened by one wire and its spacing
    set wires {}
    set gaps {}
    for {set k 1} {$k < $rows} {incr k} {
        set upper [expr {$second && [lindex $busy [expr {$k - 1}]]}]
        set lower [lindex $busy $k]
        lappend gaps [expr {$mim_row_gap + ($upper && $lower ? $mim_wire + $mim_wire_space : 0)}]
        lappend wires [list $upper $lower]
    }

    # grid, centred on the origin, row 0 at the top
    set px [expr {$w + $mim_column_gap}]
    set xl [expr {-($columns * $w + ($columns - 1) * $mim_column_gap) / 2.0}]
    set xr [expr {-$xl}]
    set height [expr {$rows * $l}]
    foreach gap $gaps {
        set height [expr {$height + $gap}]
    }
    set yt [expr {$height / 2.0}]
    set yb [expr {-$yt}]
    set tops [list $yt]
    foreach gap $gaps {
        lappend tops [expr {[lindex $tops end] - $l - $gap}]
    }
    set half [expr {$mim_wire / 2.0}]

    pw::newcell $cell

    # ground plane, sheet and ring outlines
    set ring_in $mim_ring_inner
    set ring_out [expr {$mim_ring_inner + $mim_ring_width}]
    set ring_mid [expr {$mim_ring_inner + $mim_ring_width / 2.0}]
    set xpin [expr {$ring_out + $mim_wire}]
    pw::rect m2 [expr {$xl - $xpin}] [expr {$yb - $ring_out}] [expr {$xr + $xpin}] [expr {$yt + $ring_out}]

    # A frame keeps the plane under the shield ring only. A floating sheet
    # then sees open field below instead of the plane, which would put
    # several times the coupling capacitance on the bottom net.
    if {$plane eq "frame"} {
        pw::erase m2 [expr {$xl - $ring_in}] [expr {$yb - $ring_in}] [expr {$xr + $ring_in}] [expr {$yt + $ring_in}]
    }
    set tab [expr {$mim_wire + 2 * $mim_wire_space}]
    if {$joined} {
        pw::rect m3 [expr {$xl - $ring_out}] [expr {$yb - $ring_out}] [expr {$xr + $ring_out}] [expr {$yt + $ring_out}]
    } else {
        pw::rect m3 [expr {$xl - $mim_sheet_margin}] [expr {$yb - $mim_sheet_margin}] \
            [expr {$xr + $mim_sheet_margin}] [expr {$yt + $mim_sheet_margin}]
        pw::ring m3 [expr {$xl - $ring_in}] [expr {$yb - $ring_in}] [expr {$xr + $ring_in}] [expr {$yt + $ring_in}] $mim_ring_width

        # bottom net leaves through an opening at the middle of the lower ring side
        pw::erase m3 [expr {-$tab / 2.0}] [expr {$yb - $ring_out}] [expr {$tab / 2.0}] [expr {$yb - $ring_in}]
        pw::rect m3 [expr {-$half}] [expr {$yb - $ring_out - $mim_wire}] $half [expr {$yb - $mim_sheet_margin + 0.1}]
    }
    pw::ring m4 [expr {$xl - $ring_in}] [expr {$yb - $ring_in}] [expr {$xr + $ring_in}] [expr {$yt + $ring_in}] $mim_ring_width

    # Ring vias: via2 to the plane on every side, via3 on the upper and lower sides,
    # clear of the openings. They sit side by side because Magic cannot hold two
    # contact types at one place on the met3 plane.
    set v2 [expr {$ring_mid + 0.3}]
    set v3 [expr {$ring_mid - 0.3}]
    set stop [expr {$ring_in + 0.5}]
    set spans [list [list [expr {$xl - $stop}] [expr {$xr + $stop}]]]
    if {$joined} {
        set lower $spans
    } else {
        set lower [list [list [expr {$xl - $stop}] [expr {-$tab / 2.0 - 0.3}]] \
                        [list [expr {$tab / 2.0 + 0.3}] [expr {$xr + $stop}]]]
    }
    foreach {layer offset size} [list via2 $v2 0.14 via3 $v3 0.16] {
        foreach span $spans {
            lassign $span x1 x2
            pw::rect $layer $x1 [expr {$yt + $offset - $size}] $x2 [expr {$yt + $offset + $size}]
        }
        foreach span $lower {
            lassign $span x1 x2
            pw::rect $layer $x1 [expr {$yb - $offset - $size}] $x2 [expr {$yb - $offset + $size}]
        }
    }
    foreach x [list [expr {$xl - $v2}] [expr {$xr + $v2}]] {
        pw::rect via2 [expr {$x - 0.14}] [expr {$yb - $stop}] [expr {$x + 0.14}] [expr {$yt + $stop}]
    }

    # units: cap, a contact strip down the middle and its met4
    set centres {}
    set plate [expr {$mim_contact_width / 2.0 + 0.005}]
    for {set r 0} {$r < $rows} {incr r} {
        set y2 [lindex $tops $r]
        set y1 [expr {$y2 - $l}]
        for {set c 0} {$c < $columns} {incr c} {
            set x1 [expr {$xl + $c * $px}]
            set x2 [expr {$x1 + $w}]
            set xc [expr {($x1 + $x2) / 2.0}]
            pw::rect mimcap $x1 $y1 $x2 $y2
            pw::rect mimcc [expr {$xc - $mim_contact_width / 2.0}] [expr {$y1 + $mim_contact_inset}] \
                [expr {$xc + $mim_contact_width / 2.0}] [expr {$y2 - $mim_contact_inset}]
            pw::rect m4 [expr {$xc - $plate}] [expr {$y1 + $mim_plate_inset}] \
                [expr {$xc + $plate}] [expr {$y2 - $mim_plate_inset}]
            dict set centres $r $c [list $xc [expr {($y1 + $y2) / 2.0}]]
        }
    }

    # dummy top plates tied to the bottom net by a via3 just beyond the cap
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            if {[lindex $pattern $r $c] ne "D"} continue
            lassign [dict get $centres $r $c] xc yc
            if {$r == 0 || $r == $rows - 1} {
                set sign [expr {$r == 0 ? 1 : -1}]
                set edge [expr {$yc + $sign * $l / 2.0}]
                pw::rect m4 [expr {$xc - $plate}] $yc [expr {$xc + $plate}] [expr {$edge + $sign * 0.605}]
                pw::rect via3 [expr {$xc - $plate + 0.005}] [expr {$edge + $sign * 0.28}] \
                    [expr {$xc + $plate - 0.005}] [expr {$edge + $sign * 0.6}]
                continue
            }
            if {$c == 0 || $c == $columns - 1} {
                set sign [expr {$c == 0 ? -1 : 1}]
                set edge [expr {$xc + $sign * $w / 2.0}]
                set near 0.28
                set far 0.6
            } else {
                set sign 1
                set edge [expr {$xc + $w / 2.0}]
                set near [expr {$mim_column_gap / 2.0 - 0.16}]
                set far [expr {$mim_column_gap / 2.0 + 0.16}]
            }
            pw::rect m4 $xc [expr {$yc - $half}] [expr {$edge + $sign * ($far + 0.005)}] [expr {$yc + $half}]
            pw::rect via3 [expr {$edge + $sign * $near}] [expr {$yc - $half + 0.005}] \
                [expr {$edge + $sign * $far}] [expr {$yc + $half - 0.005}]
        }
    }

    # wires in the gaps, full width, with stubs from the plates of their own row
    set tracks {}
    for {set k 1} {$k < $rows} {incr k} {
        lassign [lindex $wires [expr {$k - 1}]] upper lower
        set top [expr {[lindex $tops [expr {$k - 1}]] - $l}]
        set bottom_edge [lindex $tops $k]
        set slots {}
        if {$upper} {
            set y [expr {$upper && $lower ? $top - $mim_row_gap / 2.0 : ($top + $bottom_edge) / 2.0}]
            lappend slots [list [lindex $order 1] $y [expr {$k - 1}] 1]
        }
        if {$lower} {
            set y [expr {$upper && $lower ? $bottom_edge + $mim_row_gap / 2.0 : ($top + $bottom_edge) / 2.0}]
            lappend slots [list [lindex $order 0] $y $k -1]
        }
        foreach slot $slots {
            lassign $slot letter yk r sign
            dict lappend tracks $letter $yk
            if {$letter eq [lindex $order 0]} {
                pw::hwire m4 $yk [expr {$xl - $mim_trunk_inner - $mim_wire + $half}] [expr {$xr + $mim_wire_end - $half}] $mim_wire
            } else {
                pw::hwire m4 $yk [expr {$xl - $mim_wire_end + $half}] [expr {$xr + $mim_trunk_inner + $mim_wire - $half}] $mim_wire
            }
            for {set c 0} {$c < $columns} {incr c} {
                if {[lindex $pattern $r $c] ne $letter} continue
                lassign [dict get $centres $r $c] xc yc
                set edge [expr {$yc - $sign * ($l / 2.0 - $mim_plate_inset)}]
                pw::rect m4 [expr {$xc - $plate}] $edge [expr {$xc + $plate}] [expr {$yk + $sign * $half}]
            }
        }
    }

    # a trunk joins the wires of each net, and one exit crosses the ring to its pin
    foreach letter $order side {-1 1} {
        if {$letter eq ""} continue
        set ys [lsort -real [dict get $tracks $letter]]
        set edge [expr {$side < 0 ? $xl : $xr}]
        set xt [expr {$edge + $side * ($mim_trunk_inner + $half)}]
        pw::vwire m4 $xt [lindex $ys 0] [lindex $ys end] $mim_wire

        # exit at the wire nearest the middle, the upper one on a tie
        set exit [lindex $ys end]
        foreach y $ys {
            if {abs($y) < abs($exit) - 1e-6 || (abs(abs($y) - abs($exit)) < 1e-6 && $y > $exit)} {
                set exit $y
            }
        }
        set gap [expr {$half + $mim_wire_space}]
        pw::erase m4 [expr {$edge + $side * $ring_in}] [expr {$exit - $gap}] [expr {$edge + $side * $ring_out}] [expr {$exit + $gap}]
        pw::hwire m4 $exit $xt [expr {$edge + $side * ($xpin - $half)}] $mim_wire
        set net [dict get $nets $letter]
        pw::pin $net m4 [expr {$edge + $side * ($ring_out + 0.2)}] [expr {$exit - $half}] \
            [expr {$edge + $side * $xpin}] [expr {$exit + $half}]
    }

    # bottom and shield pins on met3
    set corner [list [expr {$xl - $ring_out}] [expr {$yb - $ring_out}] [expr {$xl - $ring_in}] [expr {$yb - $ring_in}]]
    pw::pin $shield m3 {*}$corner
    if {!$joined} {
        set yp [expr {$yb - $ring_out - $mim_wire}]
        pw::pin $bottom m3 [expr {-$half}] $yp $half [expr {$yp + $mim_wire}]
    }

    magic::select top cell
    magic::save $cell
    return [pw::result]
}

# test cell: two capacitors of about 1 pF in an ABBA row inside a dummy ring
proc pw::test_pw_mim_array {} {
    pw::mim_array {
        cell pw_mim_array unit 15.65
        pattern {{D D D D D D} {D A B B A D} {D D D D D D}}
        nets {A CA B CB} bottom VSS shield VSS
    }
}

# test cell: the same pair with its bottom plates floating on VBOT, as Cc needs
proc pw::test_pw_mim_floating {} {
    pw::mim_array {
        cell pw_mim_floating unit 15.65
        pattern {{D D D D D D} {D A B B A D} {D D D D D D}}
        nets {A CA B CB} bottom VBOT shield VSS
    }
}
