# Device table and pin helpers shared by the part generators

namespace eval parts {}

# devices of one part from the device table, as name -> {kind nets sizes}
proc parts::table {part} {
    set result {}
    foreach {owner title devices} [hci::devices] {
        if {$owner ne $part} continue
        foreach {name kind nets sizes} $devices {
            dict set result $name [list $kind $nets $sizes]
        }
    }
    return $result
}

# a pin of a placed cell, as its centre
proc parts::pin {cells name net origin} {
    lassign [dict get $cells $name pins $net box] x1 y1 x2 y2
    lassign $origin ox oy
    return [list [expr {$ox + ($x1 + $x2) / 2.0}] [expr {$oy + ($y1 + $y2) / 2.0}]]
}
