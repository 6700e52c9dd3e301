# Common-centroid inverter pair: a cross-coupled quad with dummies and guard rings

source [file join [file dirname [info script]] guard_ring.tcl]

namespace eval pw {
    # row geometry (um)
    variable strip 0.29
    variable min_finger_width 0.42
    variable min_length 0.15
}

# One finger row in its own frame: diffusion from y = 0 to w, gates and
# sources towards -y, drains towards +y. Slots are listed left to right.
proc pw::finger_row {kind w l fingers dummies slots rail} {
    variable strip
    set pitch [expr {$strip + $l}]
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]

    # gate order
    set gates {}
    for {set i 0} {$i < $dummies} {incr i} { lappend gates dummy }
    foreach slot $slots {
        for {set i 0} {$i < $fingers} {incr i} { lappend gates $slot }
    }
    for {set i 0} {$i < $dummies} {incr i} { lappend gates dummy }
    set count [llength $gates]
    set length [expr {$count * $pitch + $strip}]
    set x0 [expr {-$length / 2.0}]

    pw::rect $diff $x0 0 [expr {$x0 + $length}] $w

    # strip roles: odd strips inside a slot are drains
    set drains {}
    set index $dummies
    foreach slot $slots {
        for {set k 1} {$k < $fingers} {incr k 2} {
            dict set drains [expr {$index + $k}] $slot
        }
        incr index $fingers
    }
    set slotdrains {}
    for {set j 0} {$j <= $count} {incr j} {
        set xs [expr {$x0 + $j * $pitch}]
        if {[dict exists $drains $j]} {
            dict lappend slotdrains [dict get $drains $j] $xs
            pw::row_strip $kind $xs $w drain
        } else {
            pw::row_strip $kind $xs $w source
        }
    }
    pw::row_gates $x0 $count $pitch $l $w

    # dummy ends
    if {$dummies > 0} {
        foreach first [list 0 [expr {$count - $dummies}]] {
            pw::row_dummies [expr {$x0 + $strip + $first * $pitch}] $dummies $pitch $l
        }
    }

    # slot bars, gate contacts, straps and vias
    set result [dict create length $length x0 $x0 slots {}]
    set index $dummies
    foreach slot $slots {
        set xa [expr {$x0 + $strip + $index * $pitch}]
        set xb [expr {$xa + ($fingers - 1) * $pitch + $l}]
        set xc [expr {($xa + $xb) / 2.0}]
        pw::row_slot $xa $xb [dict get $slotdrains $slot] $w
        pw::via1 $xc -0.335
        pw::via1 $xc [expr {$w + 0.185}]
        dict lappend result slots [list $slot $xc]
        incr index $fingers
    }

    # separate source rail with its contacts
    if {$rail eq "separate"} {
        pw::row_rail $x0 [expr {$x0 + $length}]
    }
    return $result
}

proc pw::inverter_pair {params} {
    variable min_finger_width
    variable min_length
    variable ring_min_width
    pw::require $params {cell wn wp l fingers dummies ring gate_an gate_ap gate_bn gate_bp out_a out_b pullup well vss}
    set cell [pw::netname $params cell]
    set l [pw::number $params l $min_length 4.0]
    set fingers [pw::integer $params fingers 2 16]
    if {$fingers % 2} {
        error "parameter 'fingers' = $fingers is odd; every slot needs a source strip at each end"
    }
    set dummies [pw::integer $params dummies 0 4]
    set ring [pw::number $params ring $ring_min_width 2.0]
    set wn [pw::number $params wn 0 100]
    set wp [pw::number $params wp 0 100]
    set fn [pw::snap [expr {$wn / (2.0 * $fingers)}]]
    set fp [pw::snap [expr {$wp / (2.0 * $fingers)}]]
    foreach {key finger total} [list wn $fn $wn wp $fp $wp] {
        if {$finger < $min_finger_width - 1e-9} {
            error "parameter '$key' = $total gives fingers of $finger um, below the kit's minimum $min_finger_width um"
        }
        if {abs($finger * 2 * $fingers - $total) > 1e-6} {
            error "parameter '$key' = $total does not split into [expr {2 * $fingers}] fingers on the 0.005 um grid"
        }
    }
    set nets {}
    foreach key {gate_an gate_ap gate_bn gate_bp out_a out_b pullup well vss} {
        dict set nets $key [pw::netname $params $key]
    }
    set signal [lmap key {gate_an gate_ap gate_bn gate_bp out_a out_b} {dict get $nets $key}]
    if {[llength [lsort -unique $signal]] != 6} {
        error "parameters 'gate_*' and 'out_*' must name six different nets: $signal"
    }
    foreach key {pullup well vss} {
        if {[dict get $nets $key] in $signal} {
            error "parameter '$key' = [dict get $nets $key] is also a gate or output net"
        }
    }
    if {[dict get $nets vss] in [list [dict get $nets well] [dict get $nets pullup]]} {
        error "parameter 'vss' must differ from 'well' and 'pullup'"
    }
    set separate [expr {[dict get $nets pullup] ne [dict get $nets well]}]

    # vertical plan, axis at the middle of the NMOS source rail
    set half 2.6
    set ny [expr {$half + 0.67}]
    set nring [expr {$ny + $fn + 0.52}]
    set pring0 [expr {$nring + $ring + 0.31}]
    set py [expr {$pring0 + $ring + $fp + 0.52}]
    set ptop [expr {$py + ($separate ? 1.12 : 0.67)}]

    # guard-ring cells
    set length [expr {(2 * $dummies + 2 * $fingers) * ($pw::strip + $l) + $pw::strip}]
    set xr [expr {$length / 2.0 + 0.34}]
    set nbox [list [expr {-$xr}] [expr {-$nring}] $xr $nring]
    set ptbox [list [expr {-$xr}] [expr {$pring0 + $ring}] $xr $ptop]
    set pbbox [list [expr {-$xr}] [expr {-$ptop}] $xr [expr {-$pring0 - $ring}]]
    pw::guard_ring [dict create cell ${cell}_ring_n box $nbox type ptap width $ring net [dict get $nets vss]]
    pw::guard_ring [dict create cell ${cell}_ring_pt box $ptbox type ntap width $ring net [dict get $nets well]]
    pw::guard_ring [dict create cell ${cell}_ring_pb box $pbbox type ntap width $ring net [dict get $nets well]]

    pw::newcell $cell
    foreach part {ring_n ring_pt ring_pb} {
        magic::getcell ${cell}_$part child 0 0 parent 0 0
    }

    # The n-well is painted here as well as in the ring cells, because Magic
    # extracts a pfet only where its well lies in the same cell.
    set edge [expr {$xr + $ring + 0.18}]
    pw::rect nwell [expr {-$edge}] [expr {$pring0 - 0.18}] $edge [expr {$ptop + $ring + 0.18}]
    pw::rect nwell [expr {-$edge}] [expr {-$ptop - $ring - 0.18}] $edge [expr {-$pring0 + 0.18}]

    # rows: N top and P top hold A B, their mirrors below hold B A
    set pairs [list \
        n_top [list n $fn $ny 1 {A B} merged] \
        n_bot [list n $fn [expr {-$ny}] -1 {B A} merged] \
        p_top [list p $fp $py -1 {A B} [expr {$separate ? "separate" : "merged"}]] \
        p_bot [list p $fp [expr {-$py}] 1 {B A} [expr {$separate ? "separate" : "merged"}]]]
    set slotx {}
    foreach {name spec} $pairs {
        lassign $spec kind w oy sign order rail
        pw::at 0 $oy $sign 1 {
            set info [pw::finger_row $kind $w $l $fingers $dummies $order $rail]
        }
        foreach item [dict get $info slots] {
            lassign $item slot xc
            dict set slotx $name $slot $xc
        }
    }

    # NMOS source rail across the middle, joined to the ring. It is li only,
    # so every bridge of the crossing band above it sees the same layer.
    pw::rect li [expr {-$xr}] [expr {-$half}] $xr $half

    # drain links between N and P rows
    foreach {nrow prow sign} {n_top p_top 1 n_bot p_bot -1} {
        foreach slot {A B} {
            set xc [dict get $slotx $nrow $slot]
            set y1 [expr {$sign * ($ny + $fn + 0.185)}]
            set y2 [expr {$sign * ($py - $fp - 0.185)}]
            pw::vwire m2 $xc $y1 $y2 0.32
        }
    }

    # Columns outside the rings. Each pair of twin nets has an inner and an
    # outer column on each side, A inner on the left and B inner on the right,
    # so the right side is the mirror of the left with A and B swapped. Every
    # column runs the full height of its net, so both nets of a pair carry
    # the same length of column whatever their crossing. A VSS shield column
    # follows each signal column, so that no two signal columns face each
    # other and the branches do not talk through their wiring.
    set outer [expr {$xr + $ring}]
    set pitch 0.5
    set link [expr {$outer + 0.46}]
    set columns {}
    set shields {}
    set cx [expr {$link + $pitch}]
    foreach pair {gate_n out gate_p} {
        dict set columns $pair [list $cx [expr {$cx + 2 * $pitch}]]
        lappend shields [expr {$cx + $pitch}] [expr {$cx + 3 * $pitch}]
        set cx [expr {$cx + 4 * $pitch}]
    }
    set left_pullup [expr {$separate ? -$cx : {}}]

    # pairs: nets, rows and the height of their pieces
    set gate_n [expr {$ny - 0.335}]
    set gate_p [expr {$py + 0.335}]
    set out_y [expr {$ny + $fn + 0.185}]
    set pairs [list \
        gate_n [list gate_an gate_bn n_top $gate_n] \
        out [list out_a out_b n_top $out_y] \
        gate_p [list gate_ap gate_bp p_top $gate_p]]

    # Crossing band over the NMOS rail: shield, A, shield, B, shield, A ...
    # on met2, so every bridge runs between two shields.
    set track 0.4
    set tracks [expr {4 * [dict size $pairs] + 1}]
    set y0 [expr {-($tracks - 1) * $track / 2.0}]
    set reach [expr {$cx + $pitch}]
    set index 0
    foreach {pair spec} $pairs {
        lassign $spec key_a key_b row y
        lassign [dict get $columns $pair] inner far
        set bottom [string map {top bot} $row]
        set ya [expr {$y0 + (4 * $index + 1) * $track}]
        set yb [expr {$ya + 2 * $track}]

        # A: top-left slot to the inner left column, bottom-right slot to the outer right one
        set xt [dict get $slotx $row A]
        set xb [dict get $slotx $bottom A]
        pw::hwire m2 $y $xt [expr {-$inner}] 0.32
        pw::via1 [expr {-$inner}] $y
        pw::hwire m2 [expr {-$y}] $xb $far 0.32
        pw::via1 $far [expr {-$y}]
        pw::vwire m1 [expr {-$inner}] [expr {-$y}] $y 0.32
        pw::vwire m1 $far [expr {-$y}] $y 0.32
        pw::hwire m2 $ya [expr {-$inner}] $far 0.2
        pw::via1 [expr {-$inner}] $ya
        pw::via1 $far $ya

        # B: the mirror, crossing two tracks higher
        set xt [dict get $slotx $row B]
        set xb [dict get $slotx $bottom B]
        pw::hwire m2 $y $xt $inner 0.32
        pw::via1 $inner $y
        pw::hwire m2 [expr {-$y}] $xb [expr {-$far}] 0.32
        pw::via1 [expr {-$far}] [expr {-$y}]
        pw::vwire m1 $inner [expr {-$y}] $y 0.32
        pw::vwire m1 [expr {-$far}] [expr {-$y}] $y 0.32
        pw::hwire m2 $yb [expr {-$far}] $inner 0.2
        pw::via1 [expr {-$far}] $yb
        pw::via1 $inner $yb

        # pins on the inner columns
        pw::pin [dict get $nets $key_a] m1 [expr {-$inner - 0.16}] [expr {-$y - 0.16}] [expr {-$inner + 0.16}] [expr {$y + 0.16}]
        pw::pin [dict get $nets $key_b] m1 [expr {$inner - 0.16}] [expr {-$y - 0.16}] [expr {$inner + 0.16}] [expr {$y + 0.16}]
        incr index
    }

    # shield tracks and columns, tied to the NMOS ring on both sides
    set height [expr {$gate_p + 0.16}]
    foreach xs $shields {
        foreach sign {-1 1} {
            pw::vwire m1 [expr {$sign * $xs}] [expr {-$height}] $height 0.32
        }
    }
    for {set k 0} {$k < $tracks} {incr k 2} {
        set ys [expr {$y0 + $k * $track}]
        pw::hwire m2 $ys [expr {-$reach}] $reach 0.2
        foreach xs [concat [expr {$xr + $ring / 2.0}] $shields] {
            foreach sign {-1 1} {
                pw::via1 [expr {$sign * $xs}] $ys
            }
        }
    }

    # well link between the two n-tap rings, on both sides
    set pin0 [expr {$pring0}]
    set pin1 [expr {$ptop + $ring}]
    foreach sign {-1 1} {
        set xk [expr {$sign * $link}]
        pw::vwire m1 $xk [expr {-$pin1 + 0.16}] [expr {$pin1 - 0.16}] 0.32
        foreach ys {1 -1} {
            set ya [expr {$ys * ($pin0 + $pin1) / 2.0}]
            pw::rect m1 [expr {$sign > 0 ? $outer - 0.1 : $xk}] [expr {$ya - 0.3}] \
                [expr {$sign > 0 ? $xk : -$outer + 0.1}] [expr {$ya + 0.3}]
        }
    }
    set xk [expr {-$link}]
    pw::pin [dict get $nets well] m1 [expr {$xk - 0.16}] -0.3 [expr {$xk + 0.16}] 0.3
    pw::pin [dict get $nets vss] m1 [expr {-$outer}] -0.3 [expr {-$xr}] 0.3

    # separate pull-up rail, taken to its own column
    if {$separate} {
        set xk $left_pullup
        set yr [expr {$py + 0.795}]
        foreach ys {1 -1} {
            set xv [expr {-$length / 2.0 + 0.2}]
            pw::via1 $xv [expr {$ys * $yr}]
            pw::hwire m2 [expr {$ys * $yr}] $xv $xk 0.32
            pw::via1 $xk [expr {$ys * $yr}]
        }
        pw::vwire m1 $xk [expr {-$yr}] $yr 0.32
        pw::pin [dict get $nets pullup] m1 [expr {$xk - 0.16}] -0.3 [expr {$xk + 0.16}] 0.3
    }

    magic::select top cell
    magic::save $cell
    return [pw::result]
}

# test cell at the sizing the offset budget asks for
proc pw::test_pw_inverter_pair {} {
    pw::inverter_pair {
        cell pw_inverter_pair wn 2.4 wp 4.8 l 0.15 fingers 2 dummies 1 ring 0.29
        gate_an GAN gate_ap GAP gate_bn GBN gate_bp GBP out_a OUTA out_b OUTB
        pullup VDD well VDD vss VSS
    }
}
