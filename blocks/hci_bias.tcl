# hci_bias layout: control inverter, clamps, header, bias, replica, drive level and its decoupling

namespace eval bias {
    variable part hci_bias
    variable ring 0.29

    # transistor rows, each in its own ring: fingers a slot and devices
    variable rows {
        hdr {4 {Mhdr}}
        rep {4 {Mrep}}
        mirror {2 {Mb0 Mbr Mbt}}
        pair {2 {Mo1 Mo2}}
        load {2 {Mo3 Mo4}}
        hold {2 {Mmc_p1 Mmc_p2 Mtie}}
        switch {2 {Men_n Mmc_n1 Mmc_n2 Mvcl Mgcl Mdsw}}
        inverter {2 {Men_p}}
    }

    # resistor arrays: strips a resistor, resistors, and the turn that
    # brings their ends to the left (90) or right (270)
    variable arrays {
        divider {8 {Rd1 Rd3} 90}
        tap {8 {Rd2} 90}
        reference {8 {Rbias} 270}
    }

    # Cd1 and Cd2 in one MiM row, with the dummy row that its wire needs above it
    variable decoupling {Cd1 Cd2}

    # Bands from the top, cells left to right. The header band is centred on
    # the axis, so that VDDS leaves by two mirrored routes, and the MiM comes
    # last, because no met3 trunk may cross its plates.
    variable bands {
        {hdr} {rep} {mirror} {pair load hold} {switch inverter reference} {divider tap} {decoupling}
    }

    variable gap 1.4
    variable margin 1.0
    variable trunk_pitch 0.8
    variable bridge_pitch 0.7

    # VDDS bus on met4 over the header's drain track, and its two exits
    variable bus_width 2.0
    variable exit_x 20.0
    variable strap_width 1.2

    # inner nets that the testbenches probe
    variable probes {nb vref}
}

source [file join [file dirname [file normalize [info script]]] parts.tcl]

# a device of the table as {kind nets sizes}, of one of the given kinds if any
proc bias::device {table name {kinds {}} {what {}}} {
    variable part
    if {![dict exists $table $name]} {
        error "$part: the device table has no $name"
    }
    set device [dict get $table $name]
    set kind [lindex $device 0]
    if {[llength $kinds] && $kind ni $kinds} {
        error "$part: $name is a $kind, not a $what"
    }
    return $device
}

# one transistor row: type, finger width, length, body and the devices as
# the current mirror takes them
proc bias::row {table names fingers} {
    variable part
    set devices {}
    set shape {}
    foreach name $names {
        lassign [device $table $name {nfet pfet} transistor] kind nets sizes
        lassign $nets drain gate source body
        lassign $sizes w l nf
        if {$nf % $fingers} {
            error "$part: $name has nf = $nf, which is no whole number of slots of $fingers fingers"
        }
        set here [list $kind [pw::snap [expr {double($w) / $nf}]] $l $body]
        if {$shape eq ""} {
            set shape $here
        } elseif {$shape ne $here} {
            error "$part: $name ($here) cannot share a row with [lindex $names 0] ($shape):\
                a row has one type, finger width, length and body"
        }
        lappend devices [list $name $gate $drain $source [expr {$nf / $fingers}]]
    }
    lassign $shape kind w l body
    return [dict create type [string index $kind 0] w $w l $l bulk $body fingers $fingers devices $devices]
}

# every device of the part in exactly one cell, and no cell device outside the table
proc bias::coverage {table} {
    variable part
    variable rows
    variable arrays
    variable decoupling
    set placed {}
    set names $decoupling
    foreach {name spec} $rows {
        lappend names {*}[lindex $spec 1]
    }
    foreach {name spec} $arrays {
        lappend names {*}[lindex $spec 1]
    }
    foreach name $names {
        if {[dict exists $placed $name]} {
            error "$part: $name is placed twice"
        }
        dict set placed $name 1
        device $table $name
    }
    foreach name [lsort [dict keys $table]] {
        if {![dict exists $placed $name]} {
            error "$part: $name of the device table is in no cell"
        }
    }
}

# Pins of a placed cell as {net kind x y}, in the cell's own frame: a row's
# column at its lowest track, and its ring at the top corner, both reached
# by a via1; other pins are already on met2.
proc bias::row_pins {result bulk} {
    variable ring
    set pins {}
    dict for {net pin} [dict get $result pins] {
        lassign [dict get $pin box] x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        if {$net eq $bulk} {
            lappend pins [list $net via1 $x [expr {$y2 + $ring / 2.0}]]
        } else {
            lappend pins [list $net via1 $x [expr {$y1 + 0.16}]]
        }
    }
    return $pins
}

# A resistor array turned by 90 or 270 degrees: its bounding box and pins in
# the turned frame. The ends are met2 pads, and the ring is reached by a
# via1 at the corner on the ends' side.
proc bias::turn {x y angle} {
    if {$angle == 90} {
        return [list $y [expr {-$x}]]
    }
    return [list [expr {-$y}] $x]
}

proc bias::array_cell {result vss angle} {
    variable ring
    set pins {}
    set ends {}
    dict for {net pin} [dict get $result pins] {
        if {$net eq $vss} continue
        lassign [dict get $pin box] x1 y1 x2 y2
        lappend pins [list $net m2 {*}[turn [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $angle]]
        lappend ends $y1
    }
    lassign [dict get $result bbox] x1 y1 x2 y2
    # the pads stick out 0.66 um below the ring
    set bottom [expr {$y1 + 0.66}]
    lappend pins [list $vss via1 {*}[turn [expr {$x1 + $ring / 2.0}] [expr {$bottom + $ring / 2.0}] $angle]]
    lassign [turn $x1 $y1 $angle] ax ay
    lassign [turn $x2 $y2 $angle] bx by
    return [dict create bbox [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] \
        [expr {max($ax, $bx)}] [expr {max($ay, $by)}]] pins $pins angle $angle]
}

# Primitive cells of the part, each as {bbox pins angle}
proc bias::cells {} {
    variable part
    variable ring
    variable rows
    variable arrays
    variable decoupling
    set table [parts::table $part]
    coverage $table
    set cells {}

    foreach {name spec} $rows {
        lassign $spec fingers names
        set row [row $table $names $fingers]
        set result [pw::current_mirror [dict merge $row \
            [dict create cell ${part}_$name dummies 1 ring $ring]]]
        set bulk [dict get $row bulk]
        dict set cells $name [dict create bbox [dict get $result bbox] \
            pins [row_pins $result $bulk] angle 0 ring [dict get $result pins $bulk box]]
    }

    foreach {name spec} $arrays {
        lassign $spec strips names angle
        set resistors {}
        set length {}
        foreach resistor $names {
            lassign [device $table $resistor res resistor] kind nets sizes
            if {$length ne "" && $sizes != $length} {
                error "$part: [lindex $names 0] and $resistor differ in length, so they cannot share an array"
            }
            set length $sizes
            lappend resistors [list $resistor {*}$nets]
        }
        set strip [expr {double($length) / $strips}]
        if {abs([pw::snap $strip] - $strip) > 1e-9} {
            error "$part: $length um does not split into $strips strips on the grid"
        }
        if {$strips % 2} {
            error "$part: $name needs an even strip count, so that both ends of a resistor leave at one side"
        }
        set result [pw::resistor_array [dict create cell ${part}_$name length [pw::snap $strip] \
            strips $strips dummies 1 vss VSS ring $ring resistors $resistors]]
        dict set cells $name [array_cell $result VSS $angle]
    }

    # decoupling: one row of units under a dummy row
    set units {}
    set first {}
    foreach name $decoupling {
        lassign [device $table $name mim "MiM capacitor"] kind nets sizes
        if {$first ne "" && [list $nets $sizes] ne $first} {
            error "$part: [lindex $decoupling 0] and $name differ in nets or size"
        }
        set first [list $nets $sizes]
        lassign $sizes w l count
        if {$count eq ""} {
            set count 1
        }
        lappend units {*}[lrepeat $count A]
    }
    lassign $first nets sizes
    lassign $nets top bottom
    set result [pw::mim_array [dict create cell ${part}_decoupling unit [lrange $sizes 0 1] \
        pattern [list [lrepeat [llength $units] D] $units] dummies none \
        nets [list A $top] bottom $bottom shield $bottom plane frame]]
    lassign [dict get $result bbox] x1 y1 x2 y2
    lassign [dict get $result pins $top box] - ty1 - ty2
    set wire [expr {($ty1 + $ty2) / 2.0}]
    dict set cells decoupling [dict create bbox [list [expr {$x1 - 2.0}] $y1 $x2 $y2] angle 0 \
        top [list $top $x1 $wire] \
        pins [list [list $top m2 [expr {$x1 - 1.0}] $wire] [list $bottom m2 [expr {$x1 + 0.16}] [expr {$y2 - 6.0}]]]]
    return $cells
}

# Places of the cells, band by band from y = 0 down, as name -> {x y}
# origins, and the side and place of every pin in the part's frame
proc bias::place {cells} {
    variable bands
    variable gap
    variable margin
    variable trunk_pitch
    set place {}
    set pins {}
    set top 0.0
    foreach band $bands {
        # widths, and room between cells for the trunks of the pins that face it
        set width 0.0
        set height 0.0
        set index 0
        foreach name $band {
            lassign [dict get $cells $name bbox] x1 y1 x2 y2
            if {$index > 0} {
                set width [expr {$width + 2 * $margin + ([inner_count $cells [lindex $band $index-1] $name] + 2) * $trunk_pitch}]
            }
            set width [expr {$width + $x2 - $x1}]
            set height [expr {max($height, $y2 - $y1)}]
            incr index
        }
        set cursor [expr {-$width / 2.0}]
        set index 0
        foreach name $band {
            lassign [dict get $cells $name bbox] x1 y1 x2 y2
            if {$index > 0} {
                set cursor [expr {$cursor + 2 * $margin + ([inner_count $cells [lindex $band $index-1] $name] + 2) * $trunk_pitch}]
            }
            set ox [expr {[llength $band] == 1 ? 0.0 : $cursor - $x1}]
            set oy [expr {$top - $y2}]
            dict set place $name [list $ox $oy]
            foreach pin [dict get $cells $name pins] {
                lassign $pin net kind x y
                set side [expr {$x < ($x1 + $x2) / 2.0 ? "left" : "right"}]
                lappend pins [list $net $kind [expr {$ox + $x}] [expr {$oy + $y}] $name $side]
            }
            set cursor [expr {$cursor + $x2 - $x1}]
            incr index
        }
        set top [expr {$top - $height - $gap}]
    }
    return [list $place $pins]
}

# nets that face the room between two cells of a band
proc bias::inner_count {cells left right} {
    set nets {}
    foreach name [list $left $right] side {right left} {
        lassign [dict get $cells $name bbox] x1 - x2
        foreach pin [dict get $cells $name pins] {
            lassign $pin net kind x
            if {($x < ($x1 + $x2) / 2.0) == ($side eq "left")} {
                dict set nets $net 1
            }
        }
    }
    return [dict size $nets]
}

# Edges of each cell in the part's frame
proc bias::edges {cells place} {
    set result {}
    dict for {name origin} $place {
        lassign $origin ox oy
        lassign [dict get $cells $name bbox] x1 y1 x2 y2
        dict set result $name [list [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]]
    }
    return $result
}

# Trunks on met3, as {net x}, and the trunk of every pin. A pin reaches a
# trunk of its net on its facing side of its cell, in the room up to the next
# cell of its band, or anywhere beyond the band's outer cell; every trunk is
# a pitch away from every other, since most of them run up to the bridges,
# and from each x in blocked.
proc bias::trunks {cells place pins {blocked {}}} {
    variable bands
    variable margin
    variable trunk_pitch
    variable part
    set edges [edges $cells $place]
    set trunks {}
    set reach {}
    foreach band $bands {
        foreach pin $pins {
            lassign $pin net kind x y name side
            if {$name ni $band} continue
            set index [lsearch -exact $band $name]
            lassign [dict get $edges $name] x1 - x2
            if {$side eq "left"} {
                set near [expr {$x1 - $margin}]
                set far [expr {$index > 0 ? [lindex [dict get $edges [lindex $band $index-1]] 2] + $margin : -1e9}]
                set step [expr {-$trunk_pitch}]
            } else {
                set near [expr {$x2 + $margin}]
                set far [expr {$index < [llength $band] - 1 ? [lindex [dict get $edges [lindex $band $index+1]] 0] - $margin : 1e9}]
                set step $trunk_pitch
            }
            set low [expr {min($near, $far)}]
            set high [expr {max($near, $far)}]

            # a trunk of the net already in reach, else the free place nearest the cell
            set found {}
            foreach trunk $trunks {
                lassign $trunk other xt
                if {$other eq $net && $xt >= $low - 1e-6 && $xt <= $high + 1e-6} {
                    set found $xt
                    break
                }
            }
            if {$found eq ""} {
                for {set xt $near} {$xt >= $low - 1e-6 && $xt <= $high + 1e-6} {set xt [expr {$xt + $step}]} {
                    set free 1
                    foreach other [concat [lmap trunk $trunks {lindex $trunk 1}] $blocked] {
                        if {abs($other - $xt) < $trunk_pitch - 1e-6} {
                            set free 0
                            break
                        }
                    }
                    if {$free} {
                        set found [pw::snap $xt]
                        lappend trunks [list $net $found]
                        break
                    }
                }
            }
            if {$found eq ""} {
                error "$part: no room for a trunk of $net beside $name"
            }
            lappend reach [list {*}$pin $found]
        }
    }
    return [list $trunks $reach]
}

# Parts of a ring side from y1 to y2 that keep 0.5 um from every height in busy
proc bias::free_spans {y1 y2 busy} {
    set spans {}
    set start $y1
    foreach y [lsort -real $busy] {
        if {$y < $y1 - 0.5 || $y > $y2 + 0.5} continue
        if {$y - 0.5 - $start >= 1.0} {
            lappend spans [list $start [expr {$y - 0.5}]]
        }
        set start [expr {max($start, $y + 0.5)}]
    }
    if {$y2 - $start >= 1.0} {
        lappend spans [list $start $y2]
    }
    return $spans
}

# met2 stubs of one net must keep clear of every other net's stubs
proc bias::clear {stubs} {
    variable part
    foreach a $stubs {
        lassign $a net y xa xb
        foreach b $stubs {
            lassign $b other yb xc xd
            if {$other eq $net} continue
            if {abs($y - $yb) < 0.5 && min($xa, $xb) < max($xc, $xd) + 0.5 && min($xc, $xd) < max($xa, $xb) + 0.5} {
                error "$part: the stubs of $net and $other cross at y = $y"
            }
        }
    }
}

proc bias::assemble {cells} {
    variable part
    variable probes
    variable strap_width
    variable margin
    variable bridge_pitch
    variable bus_width
    variable exit_x

    # the header's ring sides, which carry the VDD straps
    lassign [place $cells] place pins
    lassign [dict get $place hdr] ox
    lassign [dict get $cells hdr ring] rx1 - rx2
    set ring_x [expr {abs($ox + ($rx1 + $rx2) / 2.0)}]
    lassign [trunks $cells $place $pins [list [expr {-$ring_x}] $ring_x]] trunks reach
    set edges [edges $cells $place]
    set ports [dict keys [hci::part_ports $part]]

    pw::newcell $part
    dict for {name origin} $place {
        lassign $origin ox oy
        set angle [dict get $cells $name angle]
        set orient [expr {$angle == 0 ? "" : $angle}]
        magic::getcell ${part}_$name {*}$orient child 0 0 parent [pw::fmt $ox] [pw::fmt $oy]
    }

    # stack top
    set top -1e9
    dict for {name box} $edges {
        set top [expr {max($top, [lindex $box 3])}]
    }

    # trunks per net, and bridges above the stack for ports and nets of two or more trunks
    set by_net {}
    foreach trunk $trunks {
        lassign $trunk net x
        dict lappend by_net $net $x
    }
    set bridges {}
    set k 0
    foreach net [lsort [dict keys $by_net]] {
        if {[llength [dict get $by_net $net]] > 1 || $net in $ports} {
            dict set bridges $net [expr {$top + $margin + $k * $bridge_pitch}]
            incr k
        }
    }

    # stubs on met2, from each pin to its trunk
    set stubs {}
    set span {}
    foreach pin $reach {
        lassign $pin net kind x y name side xt
        if {$kind eq "via1"} {
            pw::via1 $x $y
        }
        pw::hwire m2 $y $x $xt 0.32
        pw::via2 $xt $y
        lappend stubs [list $net $y $x $xt]
        dict lappend span $net,$xt $y
    }
    clear $stubs

    # trunks on met3, from their lowest stub up to the bridge
    foreach trunk $trunks {
        lassign $trunk net x
        set ys [dict get $span $net,$x]
        if {[dict exists $bridges $net]} {
            lappend ys [dict get $bridges $net]
        }
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [expr {max([tcl::mathfunc::max {*}$ys], $y1 + 0.8)}]
        lassign [dict get $edges decoupling] cx1 cy1 cx2 cy2
        if {$x > $cx1 - 0.5 && $x < $cx2 + 0.5 && $y1 < $cy2 + 0.5} {
            error "$part: the trunk of $net at x = $x would cross the MiM"
        }
        pw::vwire m3 $x $y1 $y2 0.4
    }

    # bridges, with the ports labelled on the axis
    dict for {net y} $bridges {
        set xs [dict get $by_net $net]
        if {$net in $ports} {
            lappend xs -0.5 0.5
        }
        pw::hwire m2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.32
        foreach x [dict get $by_net $net] {
            pw::via2 $x $y
        }
        if {$net in $ports && $net ne "vdds"} {
            pw::pin $net m2 -0.5 [expr {$y - 0.16}] 0.5 [expr {$y + 0.16}]
        }
    }

    # inner nets that the testbenches probe, labelled but not ports
    foreach net $probes {
        if {![dict exists $bridges $net]} {
            error "$part: the probed net $net has no bridge to carry its label"
        }
        set y [dict get $bridges $net]
        set x [lindex [dict get $by_net $net] 0]
        magic::box values [pw::fmt [expr {$x - 0.2}]] [pw::fmt [expr {$y - 0.16}]] \
            [pw::fmt [expr {$x + 0.2}]] [pw::fmt [expr {$y + 0.16}]]
        magic::label $net c m2
    }
    set roof [expr {$top + $margin + $k * $bridge_pitch + 0.5}]

    # decoupling's top plate from its met4 edge down to its stub
    lassign [dict get $place decoupling] ox oy
    lassign [dict get $cells decoupling top] net x y
    set x [expr {$ox + $x}]
    set y [expr {$oy + $y}]
    pw::hwire m4 $y [expr {$x - 1.8}] [expr {$x + 0.4}] 1.0
    pw::via3 [expr {$x - 1.6}] $y
    pw::hwire m3 $y [expr {$x - 1.6}] [expr {$x - 1.0}] 0.4
    pw::via2 [expr {$x - 1.0}] $y

    # VDDS: the header's drain track onto a met4 bus, and two mirrored exits
    # up past the bridges; the vias keep clear of the trunks that cross the row
    set hdr_y {}
    foreach pin $reach {
        lassign $pin net kind x y name
        if {$name eq "hdr" && $net eq "vdds"} {
            set hdr_y $y
        }
    }
    if {$hdr_y eq ""} {
        error "$part: the header has no vdds column"
    }
    lassign [dict get $edges hdr] hx1 - hx2
    set reach_x [expr {min(-$hx1, $hx2) - 4.0}]
    for {set x [expr {-$reach_x}]} {$x <= $reach_x + 1e-6} {set x [expr {$x + 2.0}]} {
        set busy 0
        foreach trunk $trunks {
            foreach xs [list $x [expr {$x + 0.6}] [expr {-$x}] [expr {-$x - 0.6}]] {
                if {abs([lindex $trunk 1] - $xs) < 1.0} {
                    set busy 1
                }
            }
        }
        if {$busy} continue
        foreach sign {1 -1} {
            set xs [expr {$sign * $x}]
            set xv [expr {$xs + $sign * 0.6}]
            pw::via2 $xs $hdr_y
            pw::hwire m3 $hdr_y $xs $xv 0.4
            pw::via3 $xv $hdr_y
        }
    }
    pw::hwire m4 $hdr_y [expr {-$reach_x}] $reach_x $bus_width
    foreach sign {-1 1} {
        set x [expr {$sign * $exit_x}]
        pw::vwire m4 $x $hdr_y $roof $bus_width
        pw::pin vdds m4 [expr {$x - $bus_width / 2.0}] [expr {$roof - 1.0}] [expr {$x + $bus_width / 2.0}] $roof
    }
    puts [format "%s: vdds exits at x = %.3f and %.3f um on met4, %.1f um wide, %.3f um long" \
        $part [expr {-$exit_x}] $exit_x $bus_width [expr {$roof - $hdr_y}]]

    # VDD: the header's source current comes in at the row ends, so the two
    # sides of its ring are strapped up to met4 and taken to the top edge
    lassign [dict get $place hdr] ox oy
    lassign [dict get $cells hdr ring] - ry1 - ry2
    set busy {}
    foreach pin [dict get $cells hdr pins] {
        lassign $pin net kind x y
        lappend busy [expr {$oy + $y}]
    }
    foreach sign {-1 1} {
        set x [expr {$sign * $ring_x}]
        foreach span [free_spans [expr {$oy + $ry1}] [expr {$oy + $ry2}] $busy] {
            lassign $span y1 y2
            pw::vwire m2 $x $y1 $y2 0.32
            pw::vwire m3 $x $y1 $y2 0.4
            for {set y [expr {$y1 + 0.16}]} {$y + 0.16 <= $y2 + 1e-6} {set y [expr {$y + 0.7}]} {
                pw::via1 $x $y
                pw::via3 $x $y
                if {$y + 0.35 + 0.185 <= $y2 + 1e-6} {
                    pw::via2 $x [expr {$y + 0.35}]
                }
            }
        }
        pw::vwire m4 $x [expr {$oy + $ry1}] $roof $strap_width
        pw::pin VDD m4 [expr {$x - $strap_width / 2.0}] [expr {$roof - 1.0}] [expr {$x + $strap_width / 2.0}] $roof
    }
    puts [format "%s: VDD straps at x = %.3f and %.3f um on met4, %.1f um wide" \
        $part [expr {-$ring_x}] $ring_x $strap_width]

    magic::select top cell
    magic::save $part
    return [pw::result]
}

proc bias::build {} {
    variable part
    set result [assemble [cells]]
    parts::report $part $result
    return $result
}
