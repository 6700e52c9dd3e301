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

# Branch r of a part is drawn as the mirror image of branch s, so each
# device of s needs a twin in r of the same kind and size
proc parts::twins {part table} {
    foreach name [lsort [dict keys $table]] {
        if {![string match *_s $name]} {
            continue
        }
        set twin [string range $name 0 end-2]_r
        if {![dict exists $table $twin]} {
            error "$part: the device table has no $twin"
        }
        lassign [dict get $table $name] kind - sizes
        lassign [dict get $table $twin] twin_kind - twin_sizes
        if {$kind ne $twin_kind || $sizes ne $twin_sizes} {
            error "$part: $name and $twin differ in kind or size ($kind $sizes, $twin_kind $twin_sizes);\
                the part is drawn mirror-symmetric"
        }
    }
}

# the area line of a built part, which the build log and its tests read
proc parts::report {part result} {
    lassign [dict get $result bbox] x1 y1 x2 y2
    puts [format "%s: bbox %s, %.2f x %.2f um, area %.0f um2" $part \
        [dict get $result bbox] [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]
}
