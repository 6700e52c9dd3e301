# Fall-slew model of the HCI sensor's readout chain, one proc per step, values in SI units

namespace eval slew {
    # number of measured edges
    variable edges 24
}

proc slew::bad {message} {
    return -code error -errorcode {SLEW BAD_INPUT} $message
}

# The named values, each a finite decimal number
proc slew::take {values keys} {
    if {[catch {dict size $values}]} {
        bad "values are not a dict: '$values'"
    }
    set numbers {}
    foreach key $keys {
        if {![dict exists $values $key]} {
            bad "missing value '$key'"
        }
        set text [string trim [dict get $values $key]]
        if {![regexp {^[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?$} $text]} {
            bad "value '$key' is not a number: '[dict get $values $key]'"
        }
        lappend numbers [expr {double($text)}]
    }
    return $numbers
}

proc slew::positive {values keys} {
    foreach key $keys value [take $values $keys] {
        if {$value <= 0} {
            bad "value '$key' must be above 0, not $value"
        }
    }
}

# Step 1: fall time of the inverter's output, a full-swing ramp at the
# alpha-power saturation current with the gate at the drive level
# (equations 1 and 2 of the paper, with V_TL in place of VDD)
proc slew::fall_time {values} {
    positive $values {c vdd k w alpha}
    lassign [take $values {c vdd k w alpha vth drive}] c vdd k w alpha vth drive
    if {$drive <= $vth} {
        bad "drive level $drive V is not above the threshold $vth V"
    }
    return [expr {$c * $vdd / ($k * $w * pow($drive - $vth, $alpha))}]
}

# Step 2: relative change of the fall time for a threshold shift dvth
# (equation 3)
proc slew::fall_change {values} {
    positive $values {alpha}
    lassign [take $values {alpha vth drive dvth}] alpha vth drive dvth
    if {$drive <= $vth + $dvth} {
        bad "drive level $drive V is not above the shifted threshold [expr {$vth + $dvth}] V"
    }
    return [expr {$alpha * $dvth / ($drive - $vth - $dvth)}]
}

# Step 3: peak current of the semi-inverter through R1 for an input fall
# of tau_in, with Mp1 linear in its overdrive (kp per um) and degenerated
# by R1 (equation 4). The dip at n1 is R1 times the peak, and its base width carries
# the semi-inverter's load charge cl * vdd as a triangle of current.
proc slew::peak_current {values} {
    positive $values {kp wp vdd cl r1 tau_in}
    lassign [take $values {kp wp vdd cl r1 tau_in}] kp wp vdd cl r1 tau_in
    set conductance [expr {$kp * $wp}]
    set current [expr {sqrt($conductance * $vdd * $vdd * $cl
        / ((1 + $r1 * $conductance) * $tau_in))}]
    return [dict create current $current height [expr {$r1 * $current}] \
        width [expr {2 * $cl * $vdd / $current}]]
}

# Step 4: charge of Mp2 in square law over a triangular dip of its gate,
# of the given height and base width. Mp2 conducts from offset volts
# below its rest level, and beta is its total W/L times mu Cox. The
# paper's equations 7 to 11 put n1 on Mp2's gate directly; ours is
# AC-coupled and idles below conduction, so the charge is integrated
# here instead.
proc slew::edge_charge {values} {
    positive $values {beta height width}
    lassign [take $values {beta height width offset}] beta height width offset
    if {$height <= $offset} {
        return 0.0
    }
    set below [expr {$offset < 0 ? pow(-$offset, 3) : 0.0}]
    return [expr {$beta / 2 * $width / (3 * $height)
        * (pow($height - $offset, 3) - $below)}]
}

# Mp2 as a switch carrying a fixed current while the dip is deeper than
# offset. Its charge follows the dip's width, the case that design review
# R2 rejected; it is kept to show the reversed sign.
proc slew::switch_charge {values} {
    positive $values {current height width}
    lassign [take $values {current height width offset}] current height width offset
    if {$height <= $offset} {
        return 0.0
    }
    set share [expr {$offset > 0 ? 1 - $offset / $height : 1.0}]
    return [expr {$current * $width * $share}]
}

# The chain from the kit values to the gain: both branches through the
# four steps, the stressed one with dvth, 24 edges through the mirror into
# cout. Returns every intermediate value of the reference (0) and the
# stressed (1) branch.
proc slew::gain {values} {
    variable edges
    positive $values {dvth coupling mirror cout}
    lassign [take $values {dvth coupling mirror cout}] dvth coupling mirror cout
    set result [dict create]
    set tau0 [fall_time $values]
    set taus [list $tau0 [expr {$tau0 * (1 + [fall_change $values])}]]
    foreach branch {0 1} tau $taus {
        set dip [peak_current [dict replace $values tau_in $tau]]
        set gate [expr {$coupling * [dict get $dip height]}]
        set charge [edge_charge [dict replace $values height $gate \
            width [dict get $dip width]]]
        dict set result tau$branch $tau
        dict set result current$branch [dict get $dip current]
        dict set result height$branch [dict get $dip height]
        dict set result width$branch [dict get $dip width]
        dict set result gate$branch $gate
        dict set result charge$branch $charge
    }
    set charge0 [dict get $result charge0]
    set charge1 [dict get $result charge1]
    dict set result discharge [expr {$edges * $mirror * $charge0 / $cout}]
    dict set result reading [expr {$edges * $mirror * ($charge0 - $charge1) / $cout}]
    dict set result gain [expr {[dict get $result reading] / $dvth}]
    return $result
}
