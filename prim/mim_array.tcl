# Shielded MiM array: cap_mim_m3_1 units in a grid, a dummy ring, a met2 ground plane and a shield ring

source [file join [file dirname [info script]] draw.tcl]

namespace eval pw {
    # unit side limits of the kit's own cap_mim_m3_1 generator (um)
    variable mim_min_side 2.0
    variable mim_max_side 30.0

    # grid gaps between units, and the inset of the contact and its met4 from the cap edge
    variable mim_column_gap 1.2
    variable mim_row_gap 2.0
    variable mim_contact_inset 0.2
    variable mim_plate_inset 0.195

    # routing widths and distances from the array edge (um)
    variable mim_wire 1.0
    variable mim_sheet_margin 0.8
    variable mim_stub_end 0.6
    variable mim_trunk_inner 1.2
    variable mim_ring_inner 2.8
    variable mim_ring_width 1.2
}

# A D letter is a dummy unit; every other letter names a capacitor through 'nets'.
proc pw::mim_pattern {pattern} {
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
    variable mim_contact_inset
    variable mim_plate_inset
    variable mim_wire
    variable mim_sheet_margin
    variable mim_stub_end
    variable mim_trunk_inner
    variable mim_ring_inner
    variable mim_ring_width
    pw::require $params {cell unit pattern nets bottom shield}
    set cell [pw::netname $params cell]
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

    # pattern and nets
    lassign [pw::mim_pattern [dict get $params pattern]] rows columns
    set pattern [dict get $params pattern]
    set nets [dict get $params nets]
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
    if {$shield ne $bottom && $shield in [dict values $nets]} {
        error "parameter 'shield' = $shield is also a top-plate net"
    }
    set joined [expr {$bottom eq $shield}]

    # The first net of 'nets' leaves left on the odd channels, the second right on the even ones.
    set order [dict keys $nets]

    # grid, centred on the origin, row 0 at the top
    set px [expr {$w + $mim_column_gap}]
    set py [expr {$l + $mim_row_gap}]
    set xl [expr {-($columns * $w + ($columns - 1) * $mim_column_gap) / 2.0}]
    set xr [expr {-$xl}]
    set yt [expr {($rows * $l + ($rows - 1) * $mim_row_gap) / 2.0}]
    set yb [expr {-$yt}]
    set half [expr {$mim_wire / 2.0}]

    pw::newcell $cell

    # ground plane, sheet and ring outlines
    set ring_in [expr {$mim_ring_inner}]
    set ring_out [expr {$mim_ring_inner + $mim_ring_width}]
    set ring_mid [expr {$mim_ring_inner + $mim_ring_width / 2.0}]
    pw::rect m2 [expr {$xl - $ring_out}] [expr {$yb - $ring_out}] [expr {$xr + $ring_out}] [expr {$yt + $ring_out}]
    set tab [expr {$mim_wire + 2 * 0.6}]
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

    # ring vias: via2 to the plane on every side, via3 on the upper and lower sides only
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

    # units: cap, contact and met4 plate
    set centres {}
    for {set r 0} {$r < $rows} {incr r} {
        set y2 [expr {$yt - $r * $py}]
        set y1 [expr {$y2 - $l}]
        for {set c 0} {$c < $columns} {incr c} {
            set x1 [expr {$xl + $c * $px}]
            set x2 [expr {$x1 + $w}]
            pw::rect mimcap $x1 $y1 $x2 $y2
            pw::rect mimcc [expr {$x1 + $mim_contact_inset}] [expr {$y1 + $mim_contact_inset}] \
                [expr {$x2 - $mim_contact_inset}] [expr {$y2 - $mim_contact_inset}]
            pw::rect m4 [expr {$x1 + $mim_plate_inset}] [expr {$y1 + $mim_plate_inset}] \
                [expr {$x2 - $mim_plate_inset}] [expr {$y2 - $mim_plate_inset}]
            dict set centres $r $c [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        }
    }

    # Every column gap of an inner row holds a met4 strip on the bottom net, so each
    # unit sees the same neighbour at both sides, never the other capacitor.
    for {set r 1} {$r < $rows - 1} {incr r} {
        set y2 [expr {$yt - $r * $py}]
        set y1 [expr {$y2 - $l}]
        for {set c 0} {$c < $columns - 1} {incr c} {
            set xg [expr {$xl + $c * $px + $w + $mim_column_gap / 2.0}]
            pw::rect m4 [expr {$xg - 0.165}] $y1 [expr {$xg + 0.165}] $y2
            pw::rect via3 [expr {$xg - 0.16}] [expr {$y1 + 0.3}] [expr {$xg + 0.16}] [expr {$y2 - 0.3}]
        }
    }

    # dummy top plates tied to the bottom net: outer rows by a via beyond the cap, inner rows to a strip
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            if {[lindex $pattern $r $c] ne "D"} continue
            lassign [dict get $centres $r $c] xc yc
            if {$r == 0 || $r == $rows - 1} {
                set sign [expr {$r == 0 ? 1 : -1}]
                set edge [expr {$yc + $sign * $l / 2.0}]
                pw::rect m4 [expr {$xc - $half}] [expr {$edge - $sign * $mim_plate_inset}] \
                    [expr {$xc + $half}] [expr {$edge + $sign * 0.605}]
                pw::rect via3 [expr {$xc - 0.45}] [expr {$edge + $sign * 0.28}] \
                    [expr {$xc + 0.45}] [expr {$edge + $sign * 0.6}]
            } else {
                set sign [expr {$c < $columns - 1 ? 1 : -1}]
                set edge [expr {$xc + $sign * $w / 2.0}]
                pw::rect m4 [expr {$edge - $sign * $mim_plate_inset}] [expr {$yc - $half}] \
                    [expr {$edge + $sign * $mim_column_gap / 2.0}] [expr {$yc + $half}]
            }
        }
    }

    # channels between rows: channel k lies above row k and carries net (k odd ? first : second)
    set channels {}
    for {set k 1} {$k < $rows} {incr k} {
        set letter [lindex $order [expr {($k + 1) % 2}]]
        if {$letter eq ""} continue
        set above [lindex $pattern [expr {$k - 1}]]
        set below [lindex $pattern $k]
        if {$letter ni $above && $letter ni $below} continue
        set yk [expr {$yt - $k * $py + $mim_row_gap / 2.0}]
        dict lappend channels $letter $yk

        # full width, so both nets have wires of one length and one surrounding
        if {$letter eq [lindex $order 0]} {
            pw::hwire m4 $yk [expr {$xl - $mim_trunk_inner - $mim_wire + $half}] [expr {$xr + $mim_stub_end - $half}] $mim_wire
        } else {
            pw::hwire m4 $yk [expr {$xl - $mim_stub_end + $half}] [expr {$xr + $mim_trunk_inner + $mim_wire - $half}] $mim_wire
        }

        # stubs from the plates of this net to the channel
        foreach r [list [expr {$k - 1}] $k] sign {1 -1} {
            for {set c 0} {$c < $columns} {incr c} {
                if {[lindex $pattern $r $c] ne $letter} continue
                lassign [dict get $centres $r $c] xc yc
                set edge [expr {$yc - $sign * ($l / 2.0 - $mim_plate_inset)}]
                pw::rect m4 [expr {$xc - $half}] $edge [expr {$xc + $half}] [expr {$yk + $sign * $half}]
            }
        }
    }

    # trunks join each net's channels, and one exit per net crosses the ring to its pin
    set xpin [expr {$ring_out + $mim_wire}]
    foreach letter $order side {-1 1} {
        if {$letter eq ""} continue
        set ys [lsort -real [dict get $channels $letter]]
        set edge [expr {$side < 0 ? $xl : $xr}]
        set xt [expr {$edge + $side * ($mim_trunk_inner + $half)}]
        pw::vwire m4 $xt [lindex $ys 0] [lindex $ys end] $mim_wire

        # exit at the channel nearest the middle, the upper one on a tie
        set exit [lindex $ys end]
        foreach y $ys {
            if {abs($y) < abs($exit) - 1e-6 || (abs(abs($y) - abs($exit)) < 1e-6 && $y > $exit)} {
                set exit $y
            }
        }
        set gap [expr {$half + 0.6}]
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
