# hci_integrator layout: Cc, Rb, Mp2, the integrator mirrors, clamps, precharge and Cl

namespace eval integrator {
    variable part hci_integrator
    variable ring 0.29

    # Rb is cut into strips of at most this length, so that Cc's ground
    # plane fits between the heads where the strip exits rise on met2
    variable rb_strip 30.0
}

source [file join [file dirname [file normalize [info script]]] parts.tcl]

proc integrator::device {table name} {
    variable part
    if {![dict exists $table $name]} {
        error "$part: the device table has no $name"
    }
    lassign [dict get $table $name] kind nets sizes
    return [dict create kind $kind nets $nets sizes $sizes]
}

# Branch r is drawn as the mirror image of branch s
proc integrator::twins {table} {
    variable part
    parts::twins $part $table
}

# finger width, length and slots of a FET of two fingers a slot
proc integrator::slots {device} {
    variable part
    lassign [dict get $device sizes] w l nf
    if {$nf % 2} {
        error "$part: nf = $nf is odd; every slot needs a source strip at each end"
    }
    return [list [pw::snap [expr {double($w) / $nf}]] $l [expr {$nf / 2}]]
}

# one single-device row in its own ring
proc integrator::row {cell type device name} {
    variable ring
    lassign [slots $device] w l count
    lassign [dict get $device nets] drain gate source body
    pw::current_mirror [dict create cell $cell type $type w $w l $l fingers 2 dummies 1 \
        bulk $body ring $ring devices [list [list $name $gate $drain $source $count]]]
}

# Mn2 and Mn3 of one branch in one row, at Mn2's finger width. Mn3 takes as
# many slots as its width needs at that finger width, and a finger count that
# differs from the table's is reported, because the row cannot hold two widths.
proc integrator::mirror_row {cell mn2 mn3 names} {
    variable part
    variable ring
    lassign [slots $mn2] w l count2
    lassign [dict get $mn3 sizes] w3 l3 nf3
    if {abs($l3 - $l) > 1e-9} {
        error "$part: Mn2 and Mn3 need one length to share a row"
    }
    set count3 [expr {round($w3 / (2 * $w))}]
    if {$count3 < 1 || abs($count3 * 2 * $w - $w3) > 1e-6} {
        error "$part: Mn3's W = $w3 is no whole number of slots of two $w um fingers"
    }
    if {2 * $count3 != $nf3} {
        puts "$part: [lindex $names 1] drawn as [expr {2 * $count3}] fingers of $w um, where the table gives nf = $nf3"
    }
    lassign [dict get $mn2 nets] d2 - source body
    lassign [dict get $mn3 nets] out
    pw::current_mirror [dict create cell $cell type n w $w l $l fingers 2 dummies 1 \
        bulk $body ring $ring devices [list [list [lindex $names 0] $d2 $d2 $source $count2] \
                                             [list [lindex $names 1] $d2 $out $source $count3]]]
}

# Cl of both branches in one array, A B B A for two units each
proc integrator::cl_pattern {units} {
    variable part
    if {$units == 1} {
        set middle {A B}
    } elseif {$units % 2 == 0} {
        set middle {}
        for {set i 0} {$i < $units / 2} {incr i} {
            lappend middle A B B A
        }
    } else {
        error "$part: Cl has $units units; the array takes one or an even count"
    }
    set edge [lrepeat [expr {[llength $middle] + 2}] D]
    return [list $edge [concat D $middle D] $edge]
}

# Primitive cells of the part. Each branch cell is drawn from its own table
# entries, the one of branch r as the mirror image of the one of branch s.
proc integrator::cells {} {
    variable part
    variable ring
    variable rb_strip
    set table [parts::table $part]
    twins $table
    set cells {}

    foreach letter {s r} sign {1 -1} {
        # Cc: one unit with one dummy beside it, so that n1's sheet stays
        # small; n1 leaves at the top, g2 on the outer side, and the sheet
        # on n1 over Rb with no ground plane between them
        set cc [device $table Cc_$letter]
        lassign [dict get $cc nets] top bottom
        pw::at 0 0 -1 $sign {
            dict set cells cc_$letter [pw::mim_array [dict create cell ${part}_cc_$letter \
                unit [lrange [dict get $cc sizes] 0 1] pattern {{D} {A}} dummies none \
                nets [list A $top] bottom $bottom shield VSS plane frame]]
        }

        # Rb in strips of one resistor, its g2 end on the outer side
        set rb [device $table Rb_$letter]
        lassign [dict get $rb nets] g2 gr
        set length [lindex [dict get $rb sizes] 0]
        set strips [expr {int(ceil($length / $rb_strip - 1e-9))}]
        set strip [expr {double($length) / $strips}]
        if {abs([pw::snap $strip] - $strip) > 1e-9} {
            error "$part: Rb of $length um does not split into $strips strips on the grid"
        }
        pw::at 0 0 1 $sign {
            dict set cells rb_$letter [pw::resistor_array [dict create cell ${part}_rb_$letter \
                length [pw::snap $strip] strips $strips dummies 1 vss VSS ring $ring \
                resistors [list [list Rb_$letter $g2 $gr]]]]
        }

        # Mp2 with its gate towards Cc and its drain below
        pw::at 0 0 -1 $sign {
            dict set cells mp2_$letter [row ${part}_mp2_$letter p [device $table Mp2_$letter] Mp2_$letter]
        }

        # Mn2 and Mn3, and Mcl, with d2 towards the axis
        pw::at 0 0 1 [expr {-$sign}] {
            dict set cells mirror_$letter [mirror_row ${part}_mirror_$letter \
                [device $table Mn2_$letter] [device $table Mn3_$letter] [list Mn2_$letter Mn3_$letter]]
            dict set cells mcl_$letter [row ${part}_mcl_$letter n [device $table Mcl_$letter] Mcl_$letter]
        }

        # Mpcharg with its drain on the outer side
        pw::at 0 0 1 $sign {
            dict set cells pcharg_$letter [row ${part}_pcharg_$letter p [device $table Mpcharg_$letter] Mpcharg_$letter]
        }
    }

    # Cl of both branches, s on the left
    set cl_s [device $table Cl_s]
    set cl_r [device $table Cl_r]
    if {[dict get $cl_s sizes] ne [dict get $cl_r sizes]} {
        error "$part: Cl_s and Cl_r differ in size, so they cannot share one array"
    }
    lassign [dict get $cl_s sizes] w l units
    if {$units eq ""} {
        set units 1
    }
    lassign [dict get $cl_s nets] out_s bottom
    lassign [dict get $cl_r nets] out_r
    dict set cells cl [pw::mim_array [dict create cell ${part}_cl unit [list $w $l] \
        pattern [cl_pattern $units] nets [list A $out_s B $out_r] bottom $bottom shield $bottom]]
    return $cells
}

# Places of the cells of branch s, as origins; branch r takes the mirror.
# Cc sits over Rb, with the devices in a column on the outer side and Cl below.
namespace eval integrator {
    variable place {
        cc {-20.0 -3.5} rb {-24.2 0} mp2 {-32.7 -4.8} mirror {-37.025 -14.95}
        mcl {-32.745 -21.37} pcharg {-44.855 -24.13} cl {0 -53.155}
    }
    # heights of the buses across the axis, and of the g2 and d2 jogs
    variable vdds_y -15.5
    variable gr_y -21.0
    variable clamp_y -24.45
    variable pre_y -25.43
    variable vdd_y -26.4
    variable g2_y -20.0
    variable d2_y -10.2
    # x of the g2 riser and of the OUT trunk
    variable g2_x -29.1
    variable out_x -49.2
}

proc integrator::assemble {cells} {
    variable part
    variable place
    variable vdds_y
    variable gr_y
    variable clamp_y
    variable pre_y
    variable vdd_y
    variable g2_y
    variable d2_y
    variable g2_x
    variable out_x

    pw::newcell $part
    foreach name {cc rb mp2 mirror mcl pcharg} {
        lassign [dict get $place $name] x y
        magic::getcell ${part}_${name}_s child 0 0 parent [pw::fmt $x] [pw::fmt $y]
        magic::getcell ${part}_${name}_r child 0 0 parent [pw::fmt [expr {-$x}]] [pw::fmt $y]
    }
    lassign [dict get $place cl] x y
    magic::getcell ${part}_cl child 0 0 parent [pw::fmt $x] [pw::fmt $y]

    # pins of branch s, in the part's frame
    foreach name {cc rb mp2 mirror mcl pcharg} {
        set at($name) [dict get $place $name]
    }
    lassign [parts::pin $cells cc_s g2_s $at(cc)] cc_g2_x cc_g2_y
    lassign [parts::pin $cells cc_s n1_s $at(cc)] n1_x n1_y
    lassign [parts::pin $cells rb_s g2_s $at(rb)] rb_g2_x rb_g2_y
    lassign [parts::pin $cells rb_s gr $at(rb)] rb_gr_x rb_gr_y
    lassign [parts::pin $cells mp2_s g2_s $at(mp2)] gate_x gate_y
    lassign [parts::pin $cells mp2_s d2_s $at(mp2)] mp2_d2_x mp2_d2_y
    lassign [dict get $cells mp2_s pins vdds box] x1 y1 x2 y2
    set vdds_x [expr {[lindex $at(mp2) 0] + ($x1 + $x2) / 2.0}]
    set vdds_top [expr {[lindex $at(mp2) 1] + ($y1 + $y2) / 2.0}]
    lassign [dict get $cells mirror_s pins d2_s box] x1 y1 x2 y2
    set d2_x [expr {[lindex $at(mirror) 0] + ($x1 + $x2) / 2.0}]
    set mirror_d2_top [expr {[lindex $at(mirror) 1] + $y2 - 0.16}]
    set mirror_d2_bottom [expr {[lindex $at(mirror) 1] + $y1 + 0.16}]
    lassign [parts::pin $cells mirror_s OUT_S $at(mirror)] mirror_out_x mirror_out_y
    lassign [parts::pin $cells mcl_s d2_s $at(mcl)] mcl_d2_x mcl_d2_y
    lassign [parts::pin $cells mcl_s clamp $at(mcl)] clamp_x clamp_pin
    lassign [parts::pin $cells pcharg_s OUT_S $at(pcharg)] pcharg_out_x pcharg_out_y
    lassign [parts::pin $cells pcharg_s PRE_B $at(pcharg)] pre_x pre_pin
    lassign [dict get $cells pcharg_s pins VDD box] x1 y1 x2 y2
    set vdd_x [expr {[lindex $at(pcharg) 0] + ($x1 + $x2) / 2.0}]
    set vdd_pin [expr {[lindex $at(pcharg) 1] + $y1 + 0.3}]
    if {abs($d2_x - $mcl_d2_x) > 1e-6} {
        error "$part: the d2 columns of the mirror and of Mcl are not aligned"
    }

    # ring bottoms of the NMOS rows, for the VSS drops
    foreach name {mirror mcl} {
        lassign [dict get $cells ${name}_s bbox] x1 y1 x2
        set drop($name) [list [expr {[lindex $at($name) 0] + ($x1 + $x2) / 2.0}] \
            [expr {[lindex $at($name) 1] + $y1 + 0.145}]]
    }
    # Cc's shield ring on its inner side, which the VSS spine reaches on met3
    set spine_x [expr {[lindex $at(cc) 0] + [lindex [dict get $cells cc_s bbox] 2] - 1.6}]
    lassign [dict get $cells cl bbox] cl_x1 cl_y1 cl_x2 cl_y2
    set cl_top [expr {[lindex [dict get $place cl] 1] + $cl_y2}]

    # Cl's plates: A leaves on the left above the row's middle, B on the
    # right below it, so each OUT trunk runs from the lower of the two
    # heights to the devices and both trunks have the same length.
    set cl_y [lindex [dict get $place cl] 1]
    lassign [parts::pin $cells cl OUT_S [dict get $place cl]] cl_out_x cl_out_s
    lassign [parts::pin $cells cl OUT_R [dict get $place cl]] - cl_out_r
    set trunk_bottom [expr {min($cl_out_s, $cl_out_r)}]
    set trunk_top $mirror_out_y
    set cl_edge [expr {[lindex [dict get $place cl] 0] + $cl_x1}]

    foreach letter {s r} sign {1 -1} {
        pw::at 0 0 1 $sign {
            # g2: Cc's plate down onto met2, across to Mp2's gate, and down to Rb
            set via3_x [expr {$cc_g2_x - 0.1}]
            pw::via3 $via3_x $cc_g2_y
            pw::hwire m3 $cc_g2_y $via3_x $g2_x 0.4
            pw::via2 $g2_x $cc_g2_y
            pw::hwire m2 $cc_g2_y $g2_x $gate_x 0.32
            pw::via1 $gate_x $cc_g2_y
            pw::vwire m2 $g2_x $cc_g2_y $g2_y 0.32
            pw::hwire m2 $g2_y $g2_x $rb_g2_x 0.32
            pw::vwire m2 $rb_g2_x $rb_g2_y $g2_y 0.32

            # d2: Mp2's drain down to the mirror's column, and Mcl's drain up to it
            pw::via1 $mp2_d2_x $mp2_d2_y
            pw::vwire m2 $mp2_d2_x $mp2_d2_y $d2_y 0.32
            pw::hwire m2 $d2_y $mp2_d2_x $d2_x 0.32
            pw::vwire m2 $d2_x $d2_y $mirror_d2_top 0.32
            pw::via1 $d2_x $mirror_d2_top
            pw::via1 $mcl_d2_x $mcl_d2_y
            pw::vwire m2 $d2_x $mcl_d2_y $mirror_d2_bottom 0.32
            pw::via1 $d2_x $mirror_d2_bottom

            # OUT: the mirror's drain and Mpcharg's drain onto the trunk, and Cl's plate at its foot
            pw::via1 $mirror_out_x $mirror_out_y
            pw::hwire m2 $mirror_out_y $mirror_out_x $out_x 0.32
            pw::via2 $out_x $mirror_out_y
            pw::via1 $pcharg_out_x $pcharg_out_y
            pw::hwire m2 $pcharg_out_y $pcharg_out_x $out_x 0.32
            pw::via2 $out_x $pcharg_out_y
            pw::vwire m3 $out_x $trunk_bottom $trunk_top 0.4

            # vdds: Mp2's ring over the mirror on met3, then on met2 to the axis
            set vdds_via [expr {$g2_x + 1.1}]
            pw::via1 $vdds_x $vdds_top
            pw::via2 $vdds_x [expr {$vdds_top - 0.4}]
            pw::vwire m2 $vdds_x $vdds_top [expr {$vdds_top - 0.4}] 0.32
            pw::vwire m3 $vdds_x [expr {$vdds_top - 0.4}] $vdds_y 0.4
            pw::hwire m3 $vdds_y $vdds_x $vdds_via 0.4
            pw::via2 $vdds_via $vdds_y
            pw::hwire m2 $vdds_y $vdds_via 0 0.32

            # gr, clamp, PRE_B and VDD buses to the axis
            pw::vwire m2 $rb_gr_x $rb_gr_y $gr_y 0.32
            pw::hwire m2 $gr_y $rb_gr_x 0 0.32
            pw::via1 $clamp_x $clamp_pin
            pw::vwire m2 $clamp_x $clamp_pin $clamp_y 0.32
            pw::hwire m2 $clamp_y $clamp_x 0 0.32
            pw::via1 $pre_x $pre_pin
            pw::vwire m2 $pre_x $pre_pin $pre_y 0.32
            pw::hwire m2 $pre_y $pre_x 0 0.32
            pw::via1 $vdd_x $vdd_pin
            pw::vwire m2 $vdd_x $vdd_pin $vdd_y 0.32
            pw::hwire m2 $vdd_y $vdd_x 0 0.32

            # VSS: the NMOS rings down onto Cl's sheet, Cc's shield ring to the spine
            foreach name {mirror mcl} {
                lassign $drop($name) x y
                pw::via1 $x $y
                pw::via2 $x [expr {$y - 0.5}]
                pw::vwire m2 $x $y [expr {$y - 0.5}] 0.32
                pw::vwire m3 $x [expr {$y - 0.5}] [expr {$cl_top - 1.0}] 0.4
            }
            pw::hwire m3 0 $spine_x 0 0.8
        }
    }

    # Cl's plates onto their trunks
    pw::hwire m4 $cl_out_s $cl_edge $out_x 0.6
    pw::via3 $out_x $cl_out_s
    pw::hwire m4 $cl_out_r [expr {-$cl_edge}] [expr {-$out_x}] 0.6
    pw::via3 [expr {-$out_x}] $cl_out_r

    # VSS spine on the axis, from Cl's sheet to the Cc rings
    pw::vwire m3 0 [expr {$cl_top - 1.0}] 0 0.8

    # Rb's rings onto Cc's ground plane, the outer side by a met2 strap to
    # the plane's outer column
    lassign [dict get $cells rb_s bbox] x1 - x2
    lassign [dict get $cells cc_s bbox] cc_x1
    set plane_x [expr {[lindex $at(cc) 0] + $cc_x1 + 0.2}]
    foreach sign {1 -1} {
        foreach side [list [expr {$x1 + 0.145}] [expr {$x2 - 0.145}]] {
            foreach y {-6 6} {
                set x [expr {[lindex $at(rb) 0] + $side}]
                pw::via1 [expr {$sign * $x}] $y
                if {$x < $plane_x} {
                    pw::at 0 0 1 $sign {
                        pw::hwire m2 $y $x $plane_x 0.32
                    }
                }
            }
        }
    }

    # ports
    foreach letter {s r} sign {1 -1} {
        set x [expr {$sign * $n1_x}]
        pw::pin n1_$letter m3 [expr {$x - 0.5}] [expr {$n1_y - 0.5}] [expr {$x + 0.5}] [expr {$n1_y + 0.5}]
        set x [expr {$sign * $out_x}]
        pw::pin OUT_[string toupper $letter] m3 [expr {$x - 0.2}] [expr {$trunk_top - 0.6}] [expr {$x + 0.2}] $trunk_top
    }
    foreach {net y} [list vdds $vdds_y gr $gr_y clamp $clamp_y PRE_B $pre_y VDD $vdd_y] {
        pw::pin $net m2 -0.5 [expr {$y - 0.16}] 0.5 [expr {$y + 0.16}]
    }
    pw::pin VSS m3 -0.4 -6.0 0.4 -5.0

    magic::select top cell
    magic::save $part
    return [pw::result]
}

proc integrator::build {} {
    variable part
    set result [assemble [cells]]
    parts::report $part $result
    return $result
}
