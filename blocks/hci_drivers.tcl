# hci_drivers layout: the measurement and stress drivers of both branches

namespace eval drivers {
    variable part hci_drivers
    variable ring 0.29

    # Rows of one branch, top to bottom, each in its own ring: cell and
    # devices without the branch letter. A row holds devices of one type,
    # length, finger width and body. The current mirror puts a row's nets on
    # alternate sides, drains first, in the order of the devices; the orders
    # below put each net that switches during the pulses on one side only:
    # xa and DRV outer, pg and IN_N inner.
    variable rows {
        ps {Msb_p1 Mmh_p Msa_p1 Msb_p2 Msa_p2}
        ma {Mma_p}
        pl {Mso_p Mmt_p}
        mo {Mmo_p}
        no {Mso_n Mmo_n}
        nm {Mmh_n Mma_n Mmt_n}
        nx {Msa_n1 Msa_n2 Msb_n1 Msb_n2}
    }

    # space between the rows' cells, and from the rows to the first trunk
    variable gap 1.4
    variable margin 1.0
    # pitch of the met3 trunks beside the rows and of the met2 bridges above them
    variable trunk_pitch 0.8
    variable bridge_pitch 0.7
    # half the space between the innermost trunks of the two branches
    variable axis_gap 0.6

    # trunk order, from the rows outward; names of branch s, with the branch
    # nets written without their letter. The nets that switch during the
    # pulses come first, each with an empty track on either side.
    variable order {DRV pg xa IN_N ps ns sa sb SENSE_B en vtl vdds VDD VSS}
    variable wide {DRV pg xa IN_N}
}

source [file join [file dirname [file normalize [info script]]] parts.tcl]

# the name of a net of branch s as the order above writes it
proc drivers::generic {net} {
    if {[string match *_s $net]} {
        return [string range $net 0 end-2]
    }
    foreach {key value} [dict get $::hci::branches s] {
        if {$value eq $net} {
            return $key
        }
    }
    return $net
}

# one row of a branch: type, finger width, length, slots and the devices as
# the current mirror takes them
proc drivers::row {table names letter} {
    variable part
    set devices {}
    set shape {}
    foreach name $names {
        set device ${name}_$letter
        if {![dict exists $table $device]} {
            error "$part: the device table has no $device"
        }
        lassign [dict get $table $device] kind nets sizes
        lassign $nets drain gate source body
        lassign $sizes w l nf
        if {$nf % 2} {
            error "$part: $device has nf = $nf, which is odd; every slot needs a source strip at each end"
        }
        set here [list $kind [pw::snap [expr {double($w) / $nf}]] $l $body]
        if {$shape eq ""} {
            set shape $here
        } elseif {$shape ne $here} {
            error "$part: $device ($here) cannot share a row with [lindex $names 0] ($shape):\
                a row has one type, finger width, length and body"
        }
        lappend devices [list $device $gate $drain $source [expr {$nf / 2}]]
    }
    lassign $shape kind w l body
    return [dict create type [string index $kind 0] w $w l $l bulk $body devices $devices]
}

# every device of the part in exactly one row, and no row device outside the table
proc drivers::coverage {table rows} {
    variable part
    set placed {}
    foreach {name names} $rows {
        foreach device $names {
            foreach letter {s r} {
                if {[dict exists $placed ${device}_$letter]} {
                    error "$part: ${device}_$letter is in two rows"
                }
                dict set placed ${device}_$letter $name
            }
        }
    }
    foreach device [lsort [dict keys $table]] {
        if {![dict exists $placed $device]} {
            error "$part: $device of the device table is in no row"
        }
    }
    foreach device [lsort [dict keys $placed]] {
        if {![dict exists $table $device]} {
            error "$part: the device table has no $device"
        }
    }
}

# Primitive cells of the part. Branch r is drawn as the mirror image of
# branch s, each from its own table entries.
proc drivers::cells {} {
    variable part
    variable ring
    variable rows
    set table [parts::table $part]
    parts::twins $part $table
    coverage $table $rows
    set cells {}
    foreach letter {s r} sign {1 -1} {
        foreach {name names} $rows {
            set row [row $table $names $letter]
            pw::at 0 0 1 $sign {
                set result [pw::current_mirror [dict merge $row \
                    [dict create cell ${part}_${name}_$letter fingers 2 dummies 1 ring $ring]]]
                dict set cells ${name}_$letter [dict merge $result [dict create bulk [dict get $row bulk]]]
            }
        }
    }
    return $cells
}

# Places of the rows of branch s, stacked from y = 0 down, each centred on
# one x; and the sides of the stack
proc drivers::stack {cells} {
    variable rows
    variable gap
    set top 0.0
    set place {}
    set left 1e9
    set right -1e9
    foreach {name names} $rows {
        lassign [dict get $cells ${name}_s bbox] x1 y1 x2 y2
        set y [expr {$top - $y2}]
        dict set place $name $y
        set top [expr {$y + $y1 - $gap}]
        set left [expr {min($left, $x1)}]
        set right [expr {max($right, $x2)}]
    }
    return [list $place $left $right]
}

# the name in branch r of a net of branch s; a shared net keeps its name
proc drivers::twin {net} {
    if {[string match *_s $net]} {
        return [string range $net 0 end-2]_r
    }
    foreach {key value} [dict get $::hci::branches s] {
        if {$value eq $net} {
            return [dict get $::hci::branches r $key]
        }
    }
    return $net
}

# Every pin of branch s as {net side x y cell}, x from the stack's middle:
# a column at its lowest track, whose met2 runs on outward clear of the
# other columns, or the ring at its top corner, where a met2 rail runs
# clear of every column. Side is outer or inner for a column, ring for the ring.
proc drivers::pins {cells place} {
    variable rows
    variable ring
    set result {}
    foreach {name names} $rows {
        set cell [dict get $cells ${name}_s]
        set y0 [dict get $place $name]
        set bulk [dict get $cell bulk]
        foreach {net pin} [dict get $cell pins] {
            lassign [dict get $pin box] x1 y1 x2 y2
            set x [expr {($x1 + $x2) / 2.0}]
            if {$net eq $bulk} {
                lappend result [list $net ring $x [expr {$y0 + $y2 + $ring / 2.0}] $name]
            } else {
                lappend result [list $net [expr {$x < 0 ? "outer" : "inner"}] $x [expr {$y0 + $y1 + 0.16}] $name]
            }
        }
    }
    return $result
}

# Trunks of branch s as net -> side -> x from the stack's middle, in the
# order above, and the nets that need a bridge across the top. A net gets a
# trunk where it has a column, and its ring rails take the outer side. A
# net seen in one row only that is no port of the part stays in its row.
proc drivers::trunks {pins left right} {
    variable part
    variable order
    variable margin
    variable trunk_pitch
    variable wide
    set ports [dict keys [hci::part_ports $part]]
    set sides {}
    set rows {}
    foreach pin $pins {
        lassign $pin net side x y name
        if {$side eq "ring"} {
            set side outer
        }
        dict set sides $net $side 1
        dict set rows $net $name 1
    }
    set trunks {}
    set count {outer 0 inner 0}
    foreach key $order {
        foreach net [dict keys $sides] {
            if {[generic $net] ne $key} continue
            if {[dict size [dict get $rows $net]] < 2 && $net ni $ports} continue
            foreach side {outer inner} {
                if {![dict exists $sides $net $side]} continue
                if {$key in $wide} {
                    dict incr count $side
                }
                set k [dict get $count $side]
                dict incr count $side
                if {$key in $wide} {
                    dict incr count $side
                }
                set x [expr {$side eq "outer" ? $left - $margin - $k * $trunk_pitch
                                              : $right + $margin + $k * $trunk_pitch}]
                dict set trunks $net $side $x
            }
        }
    }
    foreach net [dict keys $sides] {
        if {[generic $net] ni $order} {
            error "$part: net $net has no place in the trunk order"
        }
    }
    set bridged {}
    dict for {net where} $trunks {
        if {[dict size $where] > 1 || [twin $net] eq $net} {
            lappend bridged $net
        }
    }
    return [list $trunks $bridged [dict get $count inner]]
}

proc drivers::assemble {cells} {
    variable part
    variable rows
    variable margin
    variable trunk_pitch
    variable bridge_pitch
    variable axis_gap

    lassign [stack $cells] place left right
    set pins [pins $cells $place]
    lassign [trunks $pins $left $right] trunks bridged inner

    # the stack's middle, so that the innermost trunk sits axis_gap from the axis
    set xc [expr {-$axis_gap - ($inner ? $right + $margin + ($inner - 1) * $trunk_pitch : $right)}]

    pw::newcell $part
    foreach {name names} $rows {
        set y [dict get $place $name]
        magic::getcell ${part}_${name}_s child 0 0 parent [pw::fmt $xc] [pw::fmt $y]
        magic::getcell ${part}_${name}_r child 0 0 parent [pw::fmt [expr {-$xc}]] [pw::fmt $y]
    }

    # bridge heights above the stack, in trunk order
    set bridge_y {}
    set k 0
    dict for {net where} $trunks {
        if {$net in $bridged} {
            dict set bridge_y $net [expr {$margin + $k * $bridge_pitch}]
            incr k
        }
    }

    # trunk extents: every stub and the bridge
    set reach {}
    foreach pin $pins {
        lassign $pin net side x y
        if {![dict exists $trunks $net]} continue
        if {$side eq "ring"} {
            set side outer
        }
        dict lappend reach $net,$side $y
    }
    dict for {net y} $bridge_y {
        foreach side [dict keys [dict get $trunks $net]] {
            dict lappend reach $net,$side $y
        }
    }

    foreach sign {1 -1} {
        pw::at 0 0 1 $sign {
            # stubs and ring rails on met2, out to their trunks
            foreach pin $pins {
                lassign $pin net side x y
                if {![dict exists $trunks $net]} continue
                if {$side eq "ring"} {
                    pw::via1 [expr {$xc + $x}] $y
                    set side outer
                }
                set xt [expr {$xc + [dict get $trunks $net $side]}]
                pw::hwire m2 $y [expr {$xc + $x}] $xt 0.32
                pw::via2 $xt $y
            }
            # trunks on met3, at least 0.8 um long
            dict for {net where} $trunks {
                dict for {side x} $where {
                    set ys [dict get $reach $net,$side]
                    set y1 [tcl::mathfunc::min {*}$ys]
                    set y2 [expr {max([tcl::mathfunc::max {*}$ys], $y1 + 0.8)}]
                    pw::vwire m3 [expr {$xc + $x}] $y1 $y2 0.4
                }
            }
            # bridges of a branch's own nets, between its two trunks
            dict for {net y} $bridge_y {
                if {[twin $net] eq $net} continue
                set xs [lmap x [dict values [dict get $trunks $net]] {expr {$xc + $x}}]
                pw::hwire m2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.32
                foreach x $xs {
                    pw::via2 $x $y
                }
            }
        }
    }

    # bridges of the shared nets, across the axis
    dict for {net y} $bridge_y {
        if {[twin $net] ne $net} continue
        set xs [lmap x [dict values [dict get $trunks $net]] {expr {$xc + $x}}]
        set far [tcl::mathfunc::min {*}$xs]
        pw::hwire m2 $y $far [expr {-$far}] 0.32
        foreach x $xs {
            pw::via2 $x $y
            pw::via2 [expr {-$x}] $y
        }
        pw::pin $net m2 -0.5 [expr {$y - 0.16}] 0.5 [expr {$y + 0.16}]
    }

    # ports of each branch at the foot of a trunk
    set ports [dict keys [hci::part_ports $part]]
    dict for {net where} $trunks {
        if {[twin $net] eq $net || $net ni $ports} continue
        set side [lindex [dict keys $where] 0]
        set x [expr {$xc + [dict get $where $side]}]
        set ys [dict get $reach $net,$side]
        set y [tcl::mathfunc::min {*}$ys]
        foreach name [list $net [twin $net]] sign {1 -1} {
            set xs [expr {$sign * $x}]
            pw::pin $name m3 [expr {$xs - 0.2}] $y [expr {$xs + 0.2}] [expr {$y + 0.6}]
        }
    }

    magic::select top cell
    magic::save $part
    return [pw::result]
}

proc drivers::build {} {
    variable part
    set result [assemble [cells]]
    parts::report $part $result
    return $result
}
