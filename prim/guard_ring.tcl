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
