# Guard ring: a closed ring of tap diffusion, li and met1, contacted all round

source [file join [file dirname [info script]] draw.tcl]

namespace eval pw {
    # narrowest ring whose tap still holds a contact with its li and met1 enclosures
    variable ring_min_width 0.23
}

proc pw::guard_ring {params} {
    variable ring_min_width
    pw::require $params {cell box type width net}
    set cell [pw::netname $params cell]
    set width [pw::number $params width $ring_min_width]
    set net [pw::netname $params net]
    set type [dict get $params type]
    if {$type ni {ptap ntap}} {
        error "parameter 'type' must be ptap or ntap, not '$type'"
    }
    set inner [dict get $params box]
    if {[llength $inner] != 4} {
        error "parameter 'box' must be {x1 y1 x2 y2}: '$inner'"
    }
    foreach v $inner {
        if {![string is double -strict $v]} {
            error "parameter 'box' holds a non-number: '$v'"
        }
    }
    lassign $inner x1 y1 x2 y2
    if {$x2 - $x1 < 0.5 || $y2 - $y1 < 0.5} {
        error "parameter 'box' encloses less than 0.5 um: '$inner'"
    }

    pw::newcell $cell
    if {$type eq "ptap"} {
        set tap psd
        set cut psc
    } else {
        set tap nsd
        set cut nsc
        set well 0.18
        pw::rect nwell [expr {$x1 - $width - $well}] [expr {$y1 - $width - $well}] \
            [expr {$x2 + $width + $well}] [expr {$y2 + $width + $well}]
    }

    # tap, li and met1 rings
    pw::ring $tap $x1 $y1 $x2 $y2 $width
    pw::ring li $x1 $y1 $x2 $y2 $width
    pw::ring m1 $x1 $y1 $x2 $y2 $width

    # contacts along the centre line, broken at the corners
    set gap [expr {($width - 0.17) / 2.0}]
    set off 0.19
    set lx [expr {$x1 - $width + $gap}]
    set by [expr {$y1 - $width + $gap}]
    set rx [expr {$x2 + $gap}]
    set ty [expr {$y2 + $gap}]
    foreach layer [list $cut mcon] {
        pw::rect $layer [expr {$x1 + $off}] $by [expr {$x2 - $off}] [expr {$by + 0.17}]
        pw::rect $layer [expr {$x1 + $off}] $ty [expr {$x2 - $off}] [expr {$ty + 0.17}]
        pw::rect $layer $lx [expr {$y1 + $off}] [expr {$lx + 0.17}] [expr {$y2 - $off}]
        pw::rect $layer $rx [expr {$y1 + $off}] [expr {$rx + 0.17}] [expr {$y2 - $off}]
    }

    set outer [list [expr {$x1 - $width}] [expr {$y1 - $width}] \
                    [expr {$x2 + $width}] [expr {$y2 + $width}]]
    set pin [list [expr {$x1 - $width}] $y1 $x1 $y2]
    magic::select top cell
    magic::save $cell
    return [dict create cell $cell bbox [pw::cellbox] ring $outer net $net \
        pins [dict create $net [dict create layer m1 box $pin]]]
}

# test cell: one diode-connected device inside each ring type
proc pw::test_pw_guard_ring {} {
    set w 1.0
    set x 0.925
    set top [expr {$w + 0.52}]
    set shift 6.0
    pw::guard_ring [dict create cell pw_guard_ring_p box [list [expr {-$x}] -0.67 $x $top] \
        type ptap width 0.29 net VSS]
    pw::guard_ring [dict create cell pw_guard_ring_n \
        box [list [expr {$shift - $x}] -0.67 [expr {$shift + $x}] $top] type ntap width 0.29 net VDD]
    pw::newcell pw_guard_ring
    foreach part {p n} {
        magic::getcell pw_guard_ring_$part child 0 0 parent 0 0
    }

    # Magic extracts a pfet only with its well in the same cell
    pw::rect nwell [expr {$shift - $x - 0.47}] -1.43 [expr {$shift + $x + 0.47}] [expr {$top + 0.47}]

    foreach kind {n p} ox [list 0 $shift] dir {-1 1} net {ND PD} {
        pw::at $ox 0 1 1 {
            pw::finger_row $kind $w 0.15 2 0 {A} merged
            pw::vwire m2 0 -0.335 [expr {$w + 0.185}] 0.32
            pw::hwire m2 0.5 0 [expr {$dir * 1.9}] 0.32
        }
        set xp [expr {$ox + $dir * 1.9}]
        pw::pin $net m2 [expr {$xp - 0.16}] 0.34 [expr {$xp + 0.16}] 0.66
    }
    pw::pin VSS m1 [expr {-$x - 0.29}] -0.6 [expr {-$x}] -0.2
    pw::pin VDD m1 [expr {$shift + $x}] -0.6 [expr {$shift + $x + 0.29}] -0.2
    magic::select top cell
    magic::save pw_guard_ring
    return [pw::result]
}
