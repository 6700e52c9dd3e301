# Shared drawing helpers for the ponder-wear generators (Magic, sky130A)

namespace eval pw {
    variable grid 0.005
    # current placement: x offset, y offset, y sign, x sign
    variable place {0 0 1 1}
    variable pins {}
}

proc pw::snap {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

proc pw::fmt {value} {
    return [format %.3f [pw::snap $value]]um
}

# placement
proc pw::at {ox oy ysign xsign script} {
    variable place
    set saved $place
    set place [list $ox $oy $ysign $xsign]
    set code [catch {uplevel 1 $script} result options]
    set place $saved
    return -options $options $result
}

proc pw::xy {x y} {
    variable place
    lassign $place ox oy ysign xsign
    return [list [expr {$ox + $xsign * $x}] [expr {$oy + $ysign * $y}]]
}

proc pw::box {x1 y1 x2 y2} {
    lassign [pw::xy $x1 $y1] ax ay
    lassign [pw::xy $x2 $y2] bx by
    return [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] \
                 [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
}

# painting
proc pw::rect {layer x1 y1 x2 y2} {
    lassign [pw::box $x1 $y1 $x2 $y2] ax ay bx by
    if {$bx - $ax < 1e-6 || $by - $ay < 1e-6} {
        error "pw::rect: empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    magic::box values [pw::fmt $ax] [pw::fmt $ay] [pw::fmt $bx] [pw::fmt $by]
    magic::paint $layer
    return [list $ax $ay $bx $by]
}

proc pw::erase {layer x1 y1 x2 y2} {
    lassign [pw::box $x1 $y1 $x2 $y2] ax ay bx by
    magic::box values [pw::fmt $ax] [pw::fmt $ay] [pw::fmt $bx] [pw::fmt $by]
    magic::erase $layer
}

# ring of one layer around an inner box
proc pw::ring {layer x1 y1 x2 y2 width} {
    pw::rect $layer [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] $y1
    pw::rect $layer [expr {$x1 - $width}] $y2 [expr {$x2 + $width}] [expr {$y2 + $width}]
    pw::rect $layer [expr {$x1 - $width}] $y1 $x1 $y2
    pw::rect $layer $x2 $y1 [expr {$x2 + $width}] $y2
}

# contacts and vias, centred on x y
proc pw::mcon {x y} {
    pw::rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    pw::rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc pw::via1 {x y} {
    pw::rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    pw::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    pw::rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# wires: horizontal on y, vertical on x
proc pw::hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    pw::rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc pw::vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    pw::rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# port labels on metal, in the top cell
proc pw::pin {name layer x1 y1 x2 y2} {
    variable pins
    set area [pw::rect $layer $x1 $y1 $x2 $y2]
    lassign $area ax ay bx by
    magic::box values [pw::fmt $ax] [pw::fmt $ay] [pw::fmt $bx] [pw::fmt $by]
    magic::label $name c $layer
    magic::port make
    dict set pins $name [dict create layer $layer box $area]
    return $area
}

# parameter checks
proc pw::require {params keys} {
    if {[catch {dict size $params}]} {
        error "parameters are not a dict: $params"
    }
    foreach key [dict keys $params] {
        if {$key ni $keys} {
            error "unknown parameter '$key'"
        }
    }
    foreach key $keys {
        if {![dict exists $params $key]} {
            error "missing parameter '$key'"
        }
    }
}

proc pw::number {params key min {max {}}} {
    set value [dict get $params $key]
    if {![string is double -strict $value]} {
        error "parameter '$key' is not a number: $value"
    }
    if {$value < $min - 1e-9} {
        error "parameter '$key' = $value is below its minimum $min"
    }
    if {$max ne {} && $value > $max + 1e-9} {
        error "parameter '$key' = $value is above its maximum $max"
    }
    if {abs([pw::snap $value] - $value) > 1e-9} {
        error "parameter '$key' = $value is off the 0.005 um grid"
    }
    return $value
}

proc pw::integer {params key min {max {}}} {
    set value [dict get $params $key]
    if {![string is integer -strict $value]} {
        error "parameter '$key' is not an integer: $value"
    }
    if {$value < $min} {
        error "parameter '$key' = $value is below its minimum $min"
    }
    if {$max ne {} && $value > $max} {
        error "parameter '$key' = $value is above its maximum $max"
    }
    return $value
}

proc pw::netname {params key} {
    set value [dict get $params $key]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
        error "parameter '$key' is not a net name: '$value'"
    }
    return $value
}

# new cell
proc pw::newcell {name} {
    variable pins
    set pins {}
    magic::load $name -silent
    magic::select top cell
    magic::erase *
    magic::drc off
}

proc pw::result {} {
    variable pins
    return [dict create bbox [pw::cellbox] pins $pins]
}

# bounding box in um; one internal unit is 5 nm in the sky130A tech
proc pw::cellbox {} {
    magic::select top cell
    set result {}
    foreach v [magic::box values] {
        lappend result [format %.3f [expr {$v * 0.005}]]
    }
    return $result
}
