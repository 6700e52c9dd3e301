# hci_front layout: the inverters under test, their stress pull-ups and loads, and the semi-inverters

namespace eval front {
    variable part hci_front
}

source [file join [file dirname [file normalize [info script]]] parts.tcl]

proc front::table {} {
    variable part
    return [parts::table $part]
}

# one device of a branch, checked against its twin
proc front::device {table name} {
    foreach letter {s r} {
        if {![dict exists $table ${name}_$letter]} {
            error "hci_front: the device table has no ${name}_$letter"
        }
    }
    lassign [dict get $table ${name}_s] kind nets sizes
    lassign [dict get $table ${name}_r] twin_kind twin_nets twin_sizes
    if {$kind ne $twin_kind || $sizes ne $twin_sizes} {
        error "hci_front: ${name}_s and ${name}_r differ in kind or size, so the part cannot be mirrored"
    }
    return [dict create kind $kind s $nets r $twin_nets sizes $sizes]
}

# fingers of a FET: width of one and count, from W and nf
proc front::fingers {device} {
    lassign [dict get $device sizes] w l nf
    if {$nf % 2} {
        error "hci_front: nf = $nf is odd; every slot needs a source strip at each end"
    }
    return [list [pw::snap [expr {double($w) / $nf}]] $l $nf]
}

# primitive cells of the part; the r side of a single row is drawn mirrored
proc front::cells {} {
    variable part
    set table [table]
    set ring 0.29
    set cells {}

    # Mn0 and Mp0 of both branches in one quad
    set mn0 [device $table Mn0]
    set mp0 [device $table Mp0]
    lassign [fingers $mn0] fn ln nfn
    lassign [fingers $mp0] fp lp nfp
    if {$ln != $lp || $nfn != $nfp} {
        error "hci_front: Mn0 and Mp0 need one length and one finger count to share a quad"
    }
    lassign [dict get $mn0 s] out gate_an
    lassign [dict get $mn0 r] out_b gate_bn
    lassign [dict get $mp0 s] - gate_ap pullup well
    lassign [dict get $mp0 r] - gate_bp
    dict set cells quad [pw::inverter_pair [dict create cell ${part}_quad \
        wn [lindex [dict get $mn0 sizes] 0] wp [lindex [dict get $mp0 sizes] 0] l $ln \
        fingers [expr {$nfn / 2}] dummies 1 ring $ring \
        gate_an $gate_an gate_ap $gate_ap gate_bn $gate_bn gate_bp $gate_bp \
        out_a $out out_b $out_b pullup $pullup well $well vss VSS]]

    # single rows: Mpu, Mn1 and Mp1, each in its own ring
    foreach name {Mpu Mn1 Mp1} type {p n p} {
        set device [device $table $name]
        lassign [fingers $device] w l nf
        # Mn1 and Mp1 of branch s are drawn mirrored, so their drains face the axis
        set signs [expr {$name eq "Mpu" ? {1 -1} : {-1 1}}]
        foreach letter {s r} sign $signs {
            lassign [dict get $device $letter] drain gate source body
            set params [dict create cell ${part}_[string tolower $name]_$letter type $type \
                w $w l $l fingers $nf dummies 1 bulk $body ring $ring \
                devices [list [list ${name}_$letter $gate $drain $source 1]]]
            pw::at 0 0 1 $sign {
                dict set cells [string tolower $name]_$letter [pw::current_mirror $params]
            }
        }
    }

    # R1 of each branch in an array of its own, one strip between dummies,
    # so that a ring lies between the two n1 nets
    set r1 [device $table R1]
    foreach letter {s r} {
        lassign [dict get $r1 $letter] supply end
        dict set cells r1_$letter [pw::resistor_array [dict create cell ${part}_r1_$letter \
            length [lindex [dict get $r1 sizes] 0] strips 1 dummies 1 vss VSS ring $ring \
            resistors [list [list R1_$letter $end $supply]]]]
    }

    # Cinv of both branches in one array, A on the left
    set cap [device $table Cinv]
    lassign [dict get $cap s] top_s bottom
    lassign [dict get $cap r] top_r
    dict set cells cinv [pw::mim_array [dict create cell ${part}_cinv \
        unit [dict get $cap sizes] pattern {{D D D D} {D A B D} {D D D D}} \
        nets [list A $top_s B $top_r] bottom $bottom shield $bottom]]

    # Csemi of each branch in its own array, its plate leaving towards the
    # axis, so that no sout net runs beside the other branch's
    set cap [device $table Csemi]
    foreach letter {s r} sign {-1 1} {
        lassign [dict get $cap $letter] top bottom
        pw::at 0 0 1 $sign {
            dict set cells csemi_$letter [pw::mim_array [dict create cell ${part}_csemi_$letter \
                unit [dict get $cap sizes] pattern {{D D D} {D A D} {D D D}} \
                nets [list A $top] bottom $bottom shield $bottom]]
        }
    }
    return $cells
}


proc front::pin {cells name net origin} {
    return [parts::pin $cells $name $net $origin]
}

# places, as cell origins of branch s; branch r takes the mirror, and the
# x of Mpu and Csemi follows from the cells beside them
namespace eval front {
    variable place {
        quad {0 0} cinv {0 32.2}
        mpu {{} -5.5} mn1 {-7.5 -16.12} mp1 {-7.5 -26.5} r1 {-2.56 -19.23} csemi {{} -40.7}
    }
    # inv trunk, and the heights of the PU_B bus and the VDD strap
    variable trunk 29.5
    variable pu_y -8.8
    variable vdd_y -5.5
}

proc front::assemble {cells} {
    variable part
    variable trunk
    variable pu_y
    variable vdd_y

    set place $front::place

    # Mpu beside the quad, 1.2 um clear of it
    lassign [dict get $cells quad bbox] quad_x1
    lassign [dict get $cells mpu_s bbox] - - mpu_x2
    dict set place mpu [list [expr {$quad_x1 - 1.2 - $mpu_x2}] [lindex [dict get $place mpu] 1]]

    # Csemi with its plate's pin 0.6 um short of the semi-inverters' drain column
    lassign [pin $cells mn1_s sout_s [dict get $place mn1]] drain_x
    lassign [dict get $cells csemi_s bbox] - - csemi_x2
    dict set place csemi [list [expr {$drain_x - 0.6 - $csemi_x2}] [lindex [dict get $place csemi] 1]]

    pw::newcell $part
    foreach name {quad cinv} {
        lassign [dict get $place $name] x y
        magic::getcell ${part}_$name child 0 0 parent [pw::fmt $x] [pw::fmt $y]
    }
    foreach name {mpu mn1 mp1 r1 csemi} {
        lassign [dict get $place $name] x y
        magic::getcell ${part}_${name}_s child 0 0 parent [pw::fmt $x] [pw::fmt $y]
        magic::getcell ${part}_${name}_r child 0 0 parent [pw::fmt [expr {-$x}]] [pw::fmt $y]
    }

    # pins of branch s, in the part's frame
    set quad [dict get $place quad]
    set mpu [dict get $place mpu]
    set mn1 [dict get $place mn1]
    set mp1 [dict get $place mp1]
    set r1 [dict get $place r1]
    lassign [pin $cells quad inv_s $quad] quad_inv
    lassign [dict get $cells quad pins inv_s box] - - - quad_top
    set inv_y [expr {$quad_top - 0.16}]
    lassign [pin $cells mpu_s inv_s $mpu] mpu_x mpu_y
    lassign [pin $cells mpu_s PU_B $mpu] pu_x pu_pin
    # Mpu's ring on the quad's side, clear of its own gate exit
    set mpu_ring [expr {$pu_x - 0.605}]
    lassign [pin $cells quad VDD $quad] link_x
    lassign [pin $cells mn1_s inv_s $mn1] gate_x gate_n
    lassign [pin $cells mp1_s inv_s $mp1] - gate_p
    lassign [pin $cells mn1_s sout_s $mn1] drain_x drain_n
    lassign [pin $cells mp1_s sout_s $mp1] - drain_p
    lassign [dict get $cells mp1_s pins n1_s box] well_x1 - well_x2
    set well_x [expr {[lindex $mp1 0] + ($well_x1 + $well_x2) / 2.0}]
    lassign [dict get $cells r1_s pins n1_s box] n1_x1 n1_y1 n1_x2 n1_y2
    set n1_x [expr {[lindex $r1 0] + ($n1_x1 + $n1_x2) / 2.0}]
    set n1_y [expr {[lindex $r1 1] + ($n1_y1 + $n1_y2) / 2.0}]

    # heights of Cinv's pins, which differ between the branches
    set cinv_y [lindex [dict get $place cinv] 1]
    foreach net {inv_s inv_r} {
        lassign [dict get $cells cinv pins $net box] - y1 - y2
        dict set hook $net [expr {$cinv_y + ($y1 + $y2) / 2.0}]
    }
    set csemi [dict get $place csemi]
    lassign [dict get $cells csemi_s pins sout_s box] - y1 csemi_pin y2
    set csemi_pin [expr {[lindex $csemi 0] + $csemi_pin}]
    set sout_y [expr {[lindex $csemi 1] + ($y1 + $y2) / 2.0}]

    # Cinv is symmetric under a half turn, not under the mirror, so the
    # trunks beside it run the same length above and below its middle and
    # each plate is taken off the same way up from it.
    lassign [dict get $cells cinv bbox] cinv_x1 - - cinv_y2
    set trunk_top [expr {$cinv_y + $cinv_y2}]

    foreach letter {s r} sign {1 -1} {
        pw::at 0 0 1 $sign {
            # inv: quad piece out to the trunk, Mpu's drain up to it, the
            # semi-inverter gates across to it, and Cinv's plate at its top
            pw::hwire m2 $inv_y $quad_inv [expr {-$trunk}] 0.32
            pw::vwire m1 $mpu_x $mpu_y $inv_y 0.32
            pw::via1 $mpu_x $inv_y
            pw::vwire m2 [expr {-$trunk}] $gate_n $trunk_top 0.32
            pw::via1 [expr {-$trunk}] $inv_y
            pw::vwire m1 $gate_x $gate_p $gate_n 0.32
            pw::via1 $gate_x $gate_n
            pw::hwire m2 $gate_n $gate_x [expr {-$trunk}] 0.32
            pw::via1 [expr {-$trunk}] $gate_n
            set y [dict get $hook inv_$letter]
            set turn [expr {$y > $cinv_y ? -0.6 : 0.6}]
            pw::hwire m4 $y [expr {$cinv_x1 + 0.1}] [expr {-$trunk}] 0.6
            pw::via3 [expr {-$trunk}] $y
            pw::vwire m3 [expr {-$trunk}] [expr {$y + $turn}] $y 0.4
            pw::via2 [expr {-$trunk}] [expr {$y + $turn}]

            # sout: the two drains, down to Csemi's plate through a stack of vias
            pw::vwire m1 $drain_x $drain_p $drain_n 0.32
            pw::vwire m1 $drain_x [expr {$sout_y + 1.0}] $drain_p 0.32
            pw::via1 $drain_x [expr {$sout_y + 1.0}]
            pw::vwire m2 $drain_x [expr {$sout_y + 0.45}] [expr {$sout_y + 1.0}] 0.32
            pw::via2 $drain_x [expr {$sout_y + 0.45}]
            pw::vwire m3 $drain_x $sout_y [expr {$sout_y + 0.45}] 0.4
            pw::via3 $drain_x $sout_y
            pw::hwire m4 $sout_y [expr {$csemi_pin - 0.1}] $drain_x 0.6

            # n1: R1's end to the ring of Mp1's well
            pw::hwire m2 $n1_y $n1_x $well_x 0.32
            pw::via1 $well_x $n1_y
            pw::pin n1_$letter m2 [expr {$n1_x - 0.9}] [expr {$n1_y - 0.16}] [expr {$n1_x - 0.4}] [expr {$n1_y + 0.16}]

            # VDD: Mpu's ring to the quad's well link; PU_B down to its bus
            pw::hwire m2 $vdd_y $mpu_ring $link_x 0.32
            pw::via1 $mpu_ring $vdd_y
            pw::via1 $link_x $vdd_y
            pw::vwire m1 $pu_x $pu_y $pu_pin 0.32
            pw::via1 $pu_x $pu_y
        }
    }
    # PU_B bus under the quad, and vdds joining the tops of R1
    pw::hwire m2 $pu_y $pu_x [expr {-$pu_x}] 0.32
    pw::pin PU_B m2 -0.5 [expr {$pu_y - 0.16}] 0.5 [expr {$pu_y + 0.16}]
    lassign [pin $cells r1_s vdds $r1] vdds_x vdds_y
    pw::hwire m2 $vdds_y $vdds_x [expr {-$vdds_x}] 0.32
    pw::pin vdds m2 -0.2 [expr {$vdds_y - 0.16}] 0.2 [expr {$vdds_y + 0.16}]

    # VSS spine on met3 from the Csemi plates to Cinv's, with drops on the rings
    lassign [dict get $cells cinv bbox] - cinv_y1
    lassign [dict get $cells csemi_s bbox] - - csemi_x2 csemi_y2
    set top [expr {$cinv_y + $cinv_y1 + 0.4}]
    set bottom [expr {[lindex $csemi 1] + $csemi_y2 - 0.6}]
    pw::vwire m3 0 $bottom $top 0.8
    set inner [expr {[lindex $csemi 0] + $csemi_x2 - 1.5}]
    pw::hwire m3 $bottom $inner [expr {-$inner}] 0.8
    pw::pin VSS m3 -0.4 [expr {$bottom + 1.0}] 0.4 [expr {$bottom + 2.0}]

    # drops on the quad's NMOS ring, between its gate and drain pieces
    lassign [dict get $cells quad pins VSS box] x1 - x2
    set ring_x [expr {($x1 + $x2) / 2.0}]
    lassign [dict get $cells quad pins G_S box] - - - gate_top
    set y1 [expr {[lindex $quad 1] + $gate_top + 0.385}]
    set y2 [expr {[lindex $quad 1] + $inv_y - 0.545}]
    set drops [list $ring_x $y1 $y2]

    # on R1's ring, and on the rings of Mn1 below their shields
    lassign [dict get $cells r1_s pins VSS box] x1 - x2
    lappend drops [expr {[lindex $r1 0] + ($x1 + $x2) / 2.0}] [expr {[lindex $r1 1] + 0.3}] [expr {[lindex $r1 1] - 0.3}]
    lassign [dict get $cells mn1_s pins VSS box] x1 - x2
    lappend drops [expr {[lindex $mn1 0] + ($x1 + $x2) / 2.0}] [expr {[lindex $mn1 1] + 0.5}] [expr {[lindex $mn1 1] - 0.3}]
    foreach sign {1 -1} {
        foreach {x y1 y2} $drops {
            set x [expr {$sign * $x}]
            pw::via1 $x $y1
            pw::vwire m2 $x $y1 $y2 0.32
            pw::via2 $x $y2
            pw::hwire m3 $y2 0 $x 0.4
        }
    }

    # ports on the quad's columns and the VDD strap
    foreach net {G_S G_R IN_SP IN_RP} {
        lassign [dict get $cells quad pins $net box] x1 y1 x2 y2
        pw::pin $net m1 $x1 $y1 $x2 $y2
    }
    pw::pin VDD m2 [expr {$link_x - 1.0}] [expr {$vdd_y - 0.16}] [expr {$link_x - 0.5}] [expr {$vdd_y + 0.16}]

    magic::select top cell
    magic::save $part
    return [pw::result]
}

# the part's cell, with its area and the size of the wells on n1
proc front::build {} {
    variable part
    set result [assemble [cells]]
    parts::report $part $result

    # the n-well of Mp1 of branch s, its twin being the mirror image
    magic::load ${part}_mp1_s -silent
    magic::select top cell
    magic::select clear
    magic::select area nwell
    lassign [lmap v [magic::select bbox] {expr {$v * 0.005}}] x1 y1 x2 y2
    puts [format "hci_front: n-well of each Mp1 on n1, %.2f x %.2f um, %.1f um2" \
        [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]
    return $result
}
