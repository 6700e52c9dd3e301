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

proc pw::via2 {x y} {
    pw::rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    pw::rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    pw::rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc pw::via3 {x y} {
    pw::rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    pw::rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    pw::rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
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

    # A rebuild loads the earlier .mag, so its subcell instances go as well as its paint
    magic::select top cell
    magic::erase *
    magic::select area
    magic::delete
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

# Finger rows share one frame: diffusion from y = 0 to w, gate contacts and
# sources towards -y, drains towards +y, strips 0.29 um wide.

# contact strip at xs, as a drain (li up to a met1 contact) or a source (li down to the rail)
proc pw::row_strip {kind xs w role} {
    set cont [expr {$kind eq "n" ? "ndc" : "pdc"}]
    pw::rect $cont [expr {$xs + 0.06}] 0.06 [expr {$xs + 0.23}] [expr {$w - 0.06}]
    if {$role eq "drain"} {
        pw::rect li [expr {$xs + 0.06}] -0.02 [expr {$xs + 0.23}] [expr {$w + 0.35}]
        pw::mcon [expr {$xs + 0.145}] [expr {$w + 0.185}]
    } else {
        pw::rect li [expr {$xs + 0.06}] -0.67 [expr {$xs + 0.23}] [expr {$w + 0.02}]
    }
}

# gate fingers from x0 + 0.29, count of them at pitch
proc pw::row_gates {x0 count pitch l w} {
    for {set i 0} {$i < $count} {incr i} {
        set xg [expr {$x0 + 0.29 + $i * $pitch}]
        pw::rect poly $xg -0.47 [expr {$xg + $l}] [expr {$w + 0.13}]
    }
}

# dummy gates from xa: one poly bar, contacted and bridged to the sources beside them
proc pw::row_dummies {xa dummies pitch l} {
    set xb [expr {$xa + ($dummies - 1) * $pitch + $l}]
    pw::rect poly [expr {$xa - 0.06}] -0.50 [expr {$xb + 0.06}] -0.17
    for {set i 0} {$i < $dummies} {incr i} {
        set xc [expr {$xa + $i * $pitch + $l / 2.0}]
        pw::rect pc [expr {$xc - 0.085}] -0.42 [expr {$xc + 0.085}] -0.25
    }
    pw::rect li [expr {$xa - 0.29 + 0.06}] -0.50 [expr {$xb + 0.23}] -0.17
}

# slot from xa to xb: gate bar, a gate contact over each drain strip, gate and drain straps
proc pw::row_slot {xa xb drains w} {
    pw::rect poly $xa -0.47 $xb -0.20
    foreach xs $drains {
        pw::rect pc [expr {$xs + 0.06}] -0.42 [expr {$xs + 0.23}] -0.25
        pw::rect li [expr {$xs - 0.02}] -0.45 [expr {$xs + 0.31}] -0.22
        pw::rect mcon [expr {$xs + 0.06}] -0.42 [expr {$xs + 0.23}] -0.25
    }
    set sa [expr {[lindex $drains 0] - 0.03}]
    set sb [expr {[lindex $drains end] + 0.29 + 0.03}]
    pw::rect m1 $sa -0.48 $sb -0.19
    pw::rect m1 $sa [expr {$w + 0.04}] $sb [expr {$w + 0.33}]
}

# source rail below the gate contacts, from x1 to x2
proc pw::row_rail {x1 x2} {
    pw::rect li $x1 -0.94 $x2 -0.67
    pw::rect mcon [expr {$x1 + 0.06}] -0.88 [expr {$x2 - 0.06}] -0.71
    pw::rect m1 $x1 -0.955 $x2 -0.635
}
