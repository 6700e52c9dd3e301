# Poly-resistor strip array: res_high_po_0p35 strips interleaved ABAB, end dummies, p-tap ring

source [file join [file dirname [info script]] guard_ring.tcl]

namespace eval pw {
    # res_high_po_0p35 strip geometry (um)
    variable strip_width 0.35
    variable strip_space 0.48
    variable head 2.16
    # the extracted length is the drawn body plus 0.16
    variable head_delta 0.16
    variable min_strip_length 0.5
}

proc pw::resistor_array {params} {
    variable strip_width
    variable strip_space
    variable head
    variable head_delta
    variable min_strip_length
    variable ring_min_width
    pw::require $params {cell length strips resistors dummies vss ring}
    set cell [pw::netname $params cell]
    set length [pw::number $params length $min_strip_length 50.0]
    set strips [pw::integer $params strips 1 32]
    set dummies [pw::integer $params dummies 0 4]
    set vss [pw::netname $params vss]
    set ring [pw::number $params ring $ring_min_width 2.0]
    set resistors [dict get $params resistors]
    if {[catch {llength $resistors} count] || $count < 1 || $count > 2} {
        error "parameter 'resistors' must list one or two resistors as {name end1 end2}"
    }
    set nets [list $vss]
    foreach resistor $resistors {
        if {[catch {llength $resistor} size] || $size != 3} {
            error "parameter 'resistors' holds '$resistor', not {name end1 end2}"
        }
        foreach net $resistor {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
                error "parameter 'resistors' holds a bad name '$net'"
            }
        }
        lappend nets {*}[lrange $resistor 1 2]
    }
    if {[llength [lsort -unique $nets]] != [llength $nets]} {
        error "parameter 'resistors' repeats a net, or uses the 'vss' net: $nets"
    }

    # strip order: dummies, then A B A B ..., then dummies
    set order {}
    for {set i 0} {$i < $dummies} {incr i} { lappend order {} }
    for {set i 0} {$i < $strips} {incr i} {
        foreach resistor $resistors { lappend order [list [lindex $resistor 0] $i] }
    }
    for {set i 0} {$i < $dummies} {incr i} { lappend order {} }
    set pitch [expr {$strip_width + $strip_space}]
    set body [expr {$length - $head_delta}]
    set total [llength $order]
    set x0 [expr {-($total * $pitch - $strip_space) / 2.0}]
    set ytop [expr {$body / 2.0}]

    # ring around strips, heads and the exits
    set margin 0.5
    set xin [expr {-$x0 + $margin}]
    set ybot [expr {$ytop + $head + 1.3}]
    pw::guard_ring [dict create cell ${cell}_ring box [list [expr {-$xin}] [expr {-$ybot}] $xin $ybot] \
        type ptap width $ring net $vss]
    pw::newcell $cell
    magic::getcell ${cell}_ring child 0 0 parent 0 0

    # Each head carries two contact bands. The first resistor uses the
    # outer band and the second the inner one, so a series strap of one
    # can pass over the heads of the other on met1.
    set band(outer) [list [expr {$head - 0.72}] [expr {$head - 0.2}]]
    set band(inner) [list 0.14 0.66]
    set first [lindex $resistors 0 0]

    set heads {}
    set index 0
    foreach entry $order {
        set xa [expr {$x0 + $index * $pitch}]
        set xc [expr {$xa + $strip_width / 2.0}]
        pw::rect xhrpoly $xa [expr {-$ytop}] [expr {$xa + $strip_width}] $ytop
        foreach sign {1 -1} {
            pw::at 0 0 $sign 1 {
                pw::rect xpc $xa $ytop [expr {$xa + $strip_width}] [expr {$ytop + $head}]
            }
        }
        # With one strip a resistor has no series strap, so both take the
        # inner band and the array stays an exact mirror image.
        if {$entry eq {} || $strips == 1} {
            set which inner
        } elseif {[lindex $entry 0] eq $first} {
            set which outer
        } else {
            set which inner
        }
        lassign $band($which) b0 b1
        foreach sign {1 -1} end {top bottom} {
            pw::at 0 0 $sign 1 {
                pw::rect mcon [expr {$xc - 0.095}] [expr {$ytop + $b0 + 0.06}] \
                    [expr {$xc + 0.095}] [expr {$ytop + $b1 - 0.06}]
                pw::rect m1 [expr {$xc - 0.125}] [expr {$ytop + $b0}] \
                    [expr {$xc + 0.125}] [expr {$ytop + $b1}]
            }
            dict set heads $index $end [list $xc [expr {$sign * ($ytop + ($b0 + $b1) / 2.0)}]]
        }
        incr index
    }

    # series straps: strip i joins strip i+1 at the top for even i, at the bottom for odd i
    set pins {}
    foreach resistor $resistors {
        lassign $resistor name end1 end2
        set places {}
        set index 0
        foreach entry $order {
            if {$entry ne {} && [lindex $entry 0] eq $name} {
                lappend places $index
            }
            incr index
        }
        for {set i 0} {$i < $strips - 1} {incr i} {
            set end [expr {$i % 2 ? "bottom" : "top"}]
            lassign [dict get $heads [lindex $places $i] $end] xa ya
            lassign [dict get $heads [lindex $places [expr {$i + 1}]] $end] xb
            pw::hwire m1 $ya $xa $xb 0.52
        }

        # Every end leaves from the inner band, so both resistors get exits
        # of the same length. The second resistor mirrors the first, so its
        # end2 is the twin of the first one's end1.
        set last [expr {$strips % 2 ? "top" : "bottom"}]
        foreach net [list $end1 $end2] place [list [lindex $places 0] [lindex $places end]] \
                end [list bottom $last] {
            lassign [dict get $heads $place $end] xc
            set sign [expr {$end eq "top" ? 1 : -1}]
            set yc [expr {$sign * ($ytop + 0.4)}]
            set yout [expr {$sign * ($ytop + $head + 0.5)}]
            set ypin [expr {$sign * ($ybot + $ring + 0.5)}]
            pw::vwire m1 $xc $yc $yout 0.25
            pw::via1 $xc $yout
            pw::vwire m2 $xc $yout $ypin 0.32
            pw::pin $net m2 [expr {$xc - 0.16}] [expr {$ypin - 0.16}] [expr {$xc + 0.16}] [expr {$ypin + 0.16}]
        }
    }

    # dummies shorted to the ring at both heads
    if {$dummies > 0} {
        foreach side {left right} {
            if {$side eq "left"} {
                set indices [lsort -integer [lrange [dict keys $heads] 0 [expr {$dummies - 1}]]]
                set edge [expr {-$xin}]
            } else {
                set indices [lrange [lsort -integer [dict keys $heads]] end-[expr {$dummies - 1}] end]
                set edge $xin
            }
            foreach end {top bottom} {
                set xs [list $edge]
                foreach index $indices {
                    lassign [dict get $heads $index $end] xc yc
                    lappend xs $xc
                }
                pw::hwire m1 $yc [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.52
            }
        }
    }
    pw::pin $vss m1 [expr {-$xin - $ring}] -0.3 [expr {-$xin}] 0.3

    magic::select top cell
    magic::save $cell
    return [pw::result]
}

# test cell: the R1 pair, two 37 kohm resistors of four strips each
proc pw::test_pw_resistor_array {} {
    pw::resistor_array {
        cell pw_resistor_array length 8.32 strips 4 dummies 1 vss VSS ring 0.29
        resistors {{RA A1 A2} {RB B1 B2}}
    }
}
