# Matched transistor row in a guard ring: current mirrors, matched pairs and switch rows

source [file join [file dirname [info script]] guard_ring.tcl]

namespace eval pw {
    variable mirror_strip 0.29
    variable mirror_min_width 0.42
    variable mirror_min_length 0.15
    # diffusion gap between segments on different source nets
    variable mirror_gap 0.8
    # track pitch and first track above the drains and below the source rail
    variable mirror_track 0.5
    variable mirror_upper 0.7
    variable mirror_lower -1.3
}

# Centroid-symmetric slot order of one segment: half the slots of every
# device spread evenly, the odd slots in the middle, then the half mirrored.
proc pw::mirror_order {counts} {
    set half {}
    set total 0
    foreach {name count} $counts {
        dict set half $name [expr {$count / 2}]
        incr total [expr {$count / 2}]
    }
    set placed [dict map {name count} $half {expr {0}}]
    set sequence {}
    for {set position 1} {$position <= $total} {incr position} {
        set best {}
        set most -1e9
        dict for {name count} $half {
            set deficit [expr {double($position) * $count / $total - [dict get $placed $name]}]
            if {$deficit > $most + 1e-9} {
                set most $deficit
                set best $name
            }
        }
        dict incr placed $best
        lappend sequence $best
    }
    set middle {}
    foreach {name count} $counts {
        if {$count % 2} {
            lappend middle $name
        }
    }
    return [concat $sequence $middle [lreverse $sequence]]
}

# A palindrome puts one device at both row ends, where the dummies add about
# 0.1 fF to its drain. For two devices of 4, 8, 12 ... slots each we take a
# palindrome for the left half and its A/B swap for the right half instead
# (A B B A B A A B), which keeps both centroids in the middle.
proc pw::mirror_pattern {counts} {
    lassign $counts first count_a second count_b
    if {[llength $counts] != 4 || $count_a != $count_b || $count_a % 4} {
        return [pw::mirror_order $counts]
    }
    set half [pw::mirror_order [list $first [expr {$count_a / 2}] $second [expr {$count_b / 2}]]]
    return [concat $half [lmap name $half {expr {$name eq $first ? $second : $first}}]]
}

# pw::newcell erases paint only, and a rebuild in the same folder would keep
# the instances of the earlier build, so they are deleted here as well.
proc pw::mirror_devices {devices} {
    if {[catch {llength $devices} count] || $count == 0} {
        error "parameter 'devices' must be a list of {name gate drain source slots}: '$devices'"
    }
    set names {}
    set result {}
    foreach device $devices {
        if {[catch {llength $device} size] || $size != 5} {
            error "parameter 'devices': '$device' is not {name gate drain source slots}"
        }
        lassign $device name gate drain source slots
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            error "parameter 'devices': '$name' is not a device name"
        }
        if {$name in $names} {
            error "parameter 'devices': device '$name' is listed twice"
        }
        lappend names $name
        foreach role {gate drain source} net [list $gate $drain $source] {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
                error "parameter 'devices': device '$name' has $role '$net', which is not a net name"
            }
        }
        if {$drain eq $source} {
            error "parameter 'devices': device '$name' has its drain and source both on '$drain'"
        }
        if {![string is integer -strict $slots] || $slots < 1 || $slots > 32} {
            error "parameter 'devices': device '$name' has $slots slots, not 1 to 32"
        }
        lappend result [dict create name $name gate $gate drain $drain source $source slots $slots]
    }
    return $result
}

proc pw::current_mirror {params} {
    variable mirror_strip
    variable mirror_min_width
    variable mirror_min_length
    variable mirror_gap
    variable mirror_track
    variable mirror_upper
    variable mirror_lower
    variable ring_min_width
    pw::require $params {cell type w l fingers devices dummies bulk ring}
    set cell [pw::netname $params cell]
    set type [dict get $params type]
    if {$type ni {n p}} {
        error "parameter 'type' must be n or p, not '$type'"
    }
    set w [pw::number $params w $mirror_min_width 100]
    set l [pw::number $params l $mirror_min_length 8.0]
    set fingers [pw::integer $params fingers 2 16]
    if {$fingers % 2} {
        error "parameter 'fingers' = $fingers is odd; every slot needs a source strip at each end"
    }
    set dummies [pw::integer $params dummies 0 4]
    set ring [pw::number $params ring $ring_min_width 2.0]
    set bulk [pw::netname $params bulk]
    set devices [pw::mirror_devices [dict get $params devices]]

    set strip $mirror_strip
    set pitch [expr {$strip + $l}]
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]

    # segments: devices grouped by source net, each in its own diffusion
    set sources {}
    foreach device $devices {
        dict lappend sources [dict get $device source] [dict get $device name] [dict get $device slots]
    }
    set segments {}
    dict for {source counts} $sources {
        lappend segments [dict create source $source order [pw::mirror_pattern $counts]]
    }
    set last [expr {[llength $segments] - 1}]

    # horizontal plan: gate counts and lengths, then the row centred on x = 0
    set span 0
    set index 0
    foreach segment $segments {
        set gates [expr {[llength [dict get $segment order]] * $fingers}]
        if {$index == 0} { incr gates $dummies }
        if {$index == $last} { incr gates $dummies }
        set length [expr {$gates * $pitch + $strip}]
        lset segments $index [dict merge $segment [dict create gates $gates length $length]]
        set span [expr {$span + $length + ($index > 0 ? $mirror_gap : 0)}]
        incr index
    }
    set x0 [expr {-$span / 2.0}]
    set x1 [expr {$span / 2.0}]

    # slots: owner, outer gate edges, centre and drain strips
    set slots {}
    set cursor $x0
    set index 0
    foreach segment $segments {
        set start $cursor
        set first [expr {$index == 0 ? $dummies : 0}]
        set gate $first
        foreach name [dict get $segment order] {
            set xa [expr {$start + $strip + $gate * $pitch}]
            set xb [expr {$xa + ($fingers - 1) * $pitch + $l}]
            set strips {}
            set drains {}
            for {set k 1} {$k < $fingers} {incr k 2} {
                lappend strips [expr {$gate + $k}]
                lappend drains [expr {$start + ($gate + $k) * $pitch}]
            }
            lappend slots [dict create name $name segment $index xa $xa xb $xb \
                xc [expr {($xa + $xb) / 2.0}] strips $strips drains $drains]
            incr gate $fingers
        }
        lset segments $index [dict merge $segment [dict create x0 $start x1 [expr {$start + [dict get $segment length]}]]]
        set cursor [expr {$start + [dict get $segment length] + $mirror_gap}]
        incr index
    }
    set device_of {}
    foreach device $devices {
        dict set device_of [dict get $device name] $device
    }

    # source rails: the outer segments on the bulk net join the ring directly,
    # every other segment drops a met2 stub at its left end to a source track
    set source_stubs {}
    set index 0
    foreach segment $segments {
        set source [dict get $segment source]
        set outer [expr {$index == 0 || $index == $last}]
        if {$source ne $bulk || !$outer} {
            set xs [expr {$index == 0 ? $x0 - 0.4 : [dict get $segment x0] - $mirror_gap / 2.0}]
            lappend source_stubs [list $source $xs $index]
        }
        incr index
    }

    # tracks: drains above the row, gates and stubbed sources below
    set upper {}
    set lower {}
    foreach device $devices {
        if {[dict get $device drain] ni $upper} { lappend upper [dict get $device drain] }
    }
    foreach device $devices {
        if {[dict get $device gate] ni $lower} { lappend lower [dict get $device gate] }
    }
    foreach stub $source_stubs {
        if {[lindex $stub 0] ni $lower} { lappend lower [lindex $stub 0] }
    }
    set upper_y {}
    set level 1
    foreach net $upper {
        dict set upper_y $net [expr {$w + $mirror_upper + $level * $mirror_track}]
        incr level
    }
    set lower_y {}
    set level 0
    foreach net $lower {
        dict set lower_y $net [expr {$mirror_lower - $level * $mirror_track}]
        incr level
    }
    set shields [list [expr {$w + $mirror_upper}] \
        [expr {$w + $mirror_upper + ([llength $upper] + 1) * $mirror_track}]]
    set top [expr {$w + $mirror_upper + [llength $upper] * $mirror_track}]
    set bottom [expr {$mirror_lower - ([llength $lower] - 1) * $mirror_track}]

    # ring box and exit points of the lower tracks
    set left_stub [expr {[llength $source_stubs] && [lindex $source_stubs 0 2] == 0}]
    set exit_left [expr {$x0 - ($left_stub ? 0.9 : 0.4)}]
    set exit_right [expr {$x1 + 0.4}]
    set inner [list [expr {$exit_left - 0.41}] [expr {$bottom - 0.46}] \
                    [expr {$exit_right + 0.41}] [expr {[lindex $shields 1] + 0.46}]]
    lassign $inner rx1 ry1 rx2 ry2
    set ring_type [expr {$type eq "n" ? "ptap" : "ntap"}]
    set ring_info [pw::guard_ring [dict create cell ${cell}_ring box $inner \
        type $ring_type width $ring net $bulk]]

    pw::newcell $cell
    magic::getcell ${cell}_ring child 0 0 parent 0 0

    # Magic extracts a pfet only with its well in the same cell
    if {$type eq "p"} {
        set edge [expr {$ring + 0.18}]
        pw::rect nwell [expr {$rx1 - $edge}] [expr {$ry1 - $edge}] [expr {$rx2 + $edge}] [expr {$ry2 + $edge}]
    }

    # diffusion, contacts, strips and gates of each segment
    set index 0
    foreach segment $segments {
        set sx [dict get $segment x0]
        set ex [dict get $segment x1]
        set gates [dict get $segment gates]
        pw::rect $diff $sx 0 $ex $w
        set drain_strips {}
        foreach slot $slots {
            if {[dict get $slot segment] == $index} {
                lappend drain_strips {*}[dict get $slot strips]
            }
        }
        for {set j 0} {$j <= $gates} {incr j} {
            set role [expr {$j in $drain_strips ? "drain" : "source"}]
            pw::row_strip $type [expr {$sx + $j * $pitch}] $w $role
        }
        pw::row_gates $sx $gates $pitch $l $w

        # source rail
        pw::row_rail $sx $ex

        # dummies, gates tied to the source strips beside them
        set ends {}
        if {$index == 0} { lappend ends 0 }
        if {$index == $last} { lappend ends [expr {$gates - $dummies}] }
        foreach first $ends {
            if {$dummies == 0} break
            pw::row_dummies [expr {$sx + $strip + $first * $pitch}] $dummies $pitch $l
        }
        incr index
    }

    # slots: gate bar and contacts, gate and drain straps
    foreach slot $slots {
        set xa [dict get $slot xa]
        set xb [dict get $slot xb]
        set xc [dict get $slot xc]
        set mine [dict get $slot drains]
        pw::row_slot $xa $xb $mine $w
        pw::via1 $xc -0.335
    }

    # Every stub runs to the outermost track on its side, so the drains of a
    # matched pair carry stubs of the same length whatever their track.
    set slot_left [dict get [lindex $slots 0] xc]
    set slot_right [dict get [lindex $slots end] xc]
    foreach slot $slots {
        set device [dict get $device_of [dict get $slot name]]
        set xc [dict get $slot xc]
        set yd [dict get $upper_y [dict get $device drain]]
        pw::vwire m1 $xc [expr {$w + 0.185}] $top 0.32
        pw::via1 $xc $yd
        set yg [dict get $lower_y [dict get $device gate]]
        pw::vwire m2 $xc -0.335 $bottom 0.32
        pw::via1 $xc $yg
    }
    set lower_left $slot_left
    foreach stub $source_stubs {
        lassign $stub source xs index
        set segment [lindex $segments $index]
        pw::rect m1 [expr {$xs - 0.16}] -0.955 [dict get $segment x0] -0.635
        pw::via1 $xs -0.795
        pw::vwire m2 $xs -0.795 $bottom 0.32
        pw::via1 $xs [dict get $lower_y $source]
        set lower_left [expr {min($lower_left, $xs)}]
    }

    # outer rails on the bulk net reach into the ring
    set first [lindex $segments 0]
    set final [lindex $segments end]
    if {[dict get $first source] eq $bulk} {
        pw::rect m1 [expr {$rx1 - $ring / 2.0}] -0.955 [dict get $first x0] -0.635
    }
    if {[dict get $final source] eq $bulk} {
        pw::rect m1 [dict get $final x1] -0.955 [expr {$rx2 + $ring / 2.0}] -0.635
    }

    # sides and columns: nets alternate left and right, drains first
    set sides {}
    set count {left 0 right 0}
    set side left
    foreach net [concat $upper $lower] {
        if {$net eq $bulk || [dict exists $sides $net]} continue
        set column [dict get $count $side]
        dict incr count $side
        set offset [expr {$ring + 0.46 + $column * $mirror_track}]
        set xk [expr {$side eq "left" ? $rx1 - $offset : $rx2 + $offset}]
        dict set sides $net [list $side $xk]
        set side [expr {$side eq "left" ? "right" : "left"}]
    }
    set reach {}

    # The drain tracks run between two met2 shields on the bulk net, so the
    # innermost and outermost tracks of a pair see the same neighbours.
    foreach y $shields {
        pw::hwire m2 $y [expr {$rx1 - $ring / 2.0}] [expr {$rx2 + $ring / 2.0}] 0.32
        pw::via1 [expr {$rx1 - $ring / 2.0}] $y
        pw::via1 [expr {$rx2 + $ring / 2.0}] $y
    }

    # drain tracks on met2, out through the ring
    foreach net $upper {
        set y [dict get $upper_y $net]
        if {$net eq $bulk} {
            set xk [expr {$rx1 - $ring / 2.0}]
            pw::hwire m2 $y $slot_right $xk 0.32
            pw::via1 $xk $y
            continue
        }
        lassign [dict get $sides $net] side xk
        set far [expr {$side eq "left" ? $slot_right : $slot_left}]
        pw::hwire m2 $y $far $xk 0.32
        pw::via1 $xk $y
        dict lappend reach $net $y
    }

    # gate and source tracks on met1, to met2 inside the ring
    foreach net $lower {
        set y [dict get $lower_y $net]
        if {$net eq $bulk} {
            pw::hwire m1 $y [expr {$rx1 - $ring / 2.0}] [expr {$rx2 + $ring / 2.0}] 0.32
            continue
        }
        lassign [dict get $sides $net] side xk
        set xe [expr {$side eq "left" ? $exit_left : $exit_right}]
        pw::hwire m1 $y [expr {min($lower_left, $xe)}] [expr {max($slot_right, $xe)}] 0.32
        pw::via1 $xe $y
        pw::hwire m2 $y $xe $xk 0.32
        pw::via1 $xk $y
        dict lappend reach $net $y
    }

    # columns with their pins
    dict for {net ys} $reach {
        set xk [lindex [dict get $sides $net] 1]
        set ya [tcl::mathfunc::min {*}$ys]
        set yb [tcl::mathfunc::max {*}$ys]
        pw::pin $net m1 [expr {$xk - 0.16}] [expr {$ya - 0.16}] [expr {$xk + 0.16}] [expr {$yb + 0.16}]
    }
    set ring_pin [dict get $ring_info pins $bulk box]
    pw::pin $bulk m1 {*}$ring_pin

    magic::select top cell
    magic::save $cell
    return [pw::result]
}

# test cell: an NMOS 1:8 mirror and a PMOS matched pair, each in its own ring
proc pw::test_pw_current_mirror {} {
    set mirror [pw::current_mirror {
        cell pw_current_mirror_n type n w 1.0 l 0.5 fingers 2 dummies 1 bulk VSS ring 0.29
        devices {{MREF IREF IREF VSS 1} {MOUT IREF IOUT VSS 8}}
    }]
    set pair [pw::current_mirror {
        cell pw_current_mirror_p type p w 1.0 l 0.5 fingers 2 dummies 1 bulk VDD ring 0.29
        devices {{MPA PG PA VDD 4} {MPB PG PB VDD 4}}
    }]
    set shift [expr {[lindex [dict get $mirror bbox] 2] - [lindex [dict get $pair bbox] 0] + 1.5}]

    pw::newcell pw_current_mirror
    magic::getcell pw_current_mirror_n child 0 0 parent 0 0
    magic::getcell pw_current_mirror_p child 0 0 parent [pw::fmt $shift] 0um
    foreach part [list $mirror $pair] ox [list 0 $shift] {
        dict for {net pin} [dict get $part pins] {
            lassign [dict get $pin box] ax ay bx by
            pw::pin $net [dict get $pin layer] [expr {$ax + $ox}] $ay [expr {$bx + $ox}] $by
        }
    }
    magic::select top cell
    magic::save pw_current_mirror
    return [pw::result]
}
