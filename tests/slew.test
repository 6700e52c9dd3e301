# Fall-slew model: each step against a hand calculation, the sign of the reading, bad input
package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [info script]] helpers.tcl]
source [file join $root model slew.tcl]

proc rounded {value {digits 4}} {
    return [format %.${digits}g $value]
}

proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

set step1 {c 250e-15 vdd 1.8 k 400e-6 w 4 alpha 1.3 vth 0.7 drive 1.2}
set step3 {kp 100e-6 wp 8 vdd 1.8 cl 25e-15 r1 10000 tau_in 9e-10}

# --- step 1 ------------------------------------------------------------------

# 250 fF * 1.8 V = 450 fC; 0.5^1.3 = 0.40613, so 400 uA * 4 * 0.40613 = 649.8 uA
# and 450 fC / 649.8 uA = 692.5 ps. With alpha = 1 it is 450 fC / 800 uA = 562.5 ps.
test slew-1.1 {fall time at one point} -body {
    list [rounded [slew::fall_time $step1]] \
        [rounded [slew::fall_time [dict replace $step1 alpha 1]]]
} -result {6.925e-10 5.625e-10}

test slew-1.2 {a higher drive level gives a shorter fall, a larger load a longer one} -body {
    set base [slew::fall_time $step1]
    list [expr {[slew::fall_time [dict replace $step1 drive 1.8]] < $base}] \
        [rounded [expr {[slew::fall_time [dict replace $step1 c 500e-15]] / $base}]]
} -result {1 2}

test slew-1.3 {a drive level 1 mV above the threshold gives a finite fall time} -body {
    set tau [slew::fall_time [dict replace $step1 drive 0.701]]
    expr {$tau > 1e-7 && $tau < 1}
} -result 1

test slew-1.4 {a drive level at or 1 mV below the threshold is refused} -body {
    list [failure {slew::fall_time [dict replace $step1 drive 0.699]}] \
        [failure {slew::fall_time [dict replace $step1 drive 0.7]}]
} -result {{drive level 0.699 V is not above the threshold 0.7 V} {drive level 0.7 V is not above the threshold 0.7 V}}

# --- step 2 ------------------------------------------------------------------

# 1.3 * 0.05 / (1.2 - 0.7 - 0.05) = 0.065 / 0.45 = 0.14444
test slew-2.1 {fall time change at one point} -body {
    rounded [slew::fall_change {alpha 1.3 vth 0.7 drive 1.2 dvth 0.05}]
} -result 0.1444

test slew-2.2 {a negative shift shortens the fall} -body {
    expr {[slew::fall_change {alpha 1.3 vth 0.7 drive 1.2 dvth -0.05}] < 0}
} -result 1

test slew-2.3 {the drive level just above and just below the shifted threshold} -body {
    list [expr {[slew::fall_change {alpha 1 vth 0.7 drive 0.751 dvth 0.05}] > 40}] \
        [failure {slew::fall_change {alpha 1 vth 0.7 drive 0.749 dvth 0.05}}]
} -result {1 {drive level 0.749 V is not above the shifted threshold 0.75 V}}

# --- step 3 ------------------------------------------------------------------

# Kp Wp = 0.8 mA/V, 1 + R1 Kp Wp = 9. I^2 = 0.8 mA/V * 3.24 V^2 * 25 fF
# / (9 * 0.9 ns) = 8e-9 A^2, I = 89.44 uA; height 10 kohm * I = 0.8944 V;
# width 2 * 25 fF * 1.8 V / I = 1.006 ns
test slew-3.1 {peak current, dip height and width at one point} -body {
    lmap value [dict values [slew::peak_current $step3]] {rounded $value}
} -result {8.944e-05 0.8944 1.006e-09}

test slew-3.2 {a four times slower input halves the peak and doubles the width} -body {
    set fast [slew::peak_current $step3]
    set slow [slew::peak_current [dict replace $step3 tau_in 36e-10]]
    list [rounded [expr {[dict get $fast current] / [dict get $slow current]}]] \
        [rounded [expr {[dict get $slow width] / [dict get $fast width]}]]
} -result {2 2}

# --- step 4 ------------------------------------------------------------------

# 800 uA/V^2 / 2 * 1 ns / (3 * 0.5 V) * 0.4^3 = 4e-4 * 6.667e-10 * 0.064 = 17.07 fC;
# with the offset at -0.1 V: (0.6^3 - 0.1^3) = 0.215 gives 57.33 fC
test slew-4.1 {charge per edge at one point} -body {
    set values {beta 800e-6 height 0.5 width 1e-9 offset 0.1}
    list [rounded [slew::edge_charge $values]] \
        [rounded [slew::edge_charge [dict replace $values offset -0.1]]] \
        [slew::edge_charge [dict replace $values offset 0.5]]
} -result {1.707e-14 5.733e-14 0.0}

# design review R2: tau up by 10 % lowers the peak current and widens the
# dip. With the switching level fixed at 0.4 of the faster dip's height, a
# charge that follows the width rises and the square-law charge falls.
test slew-4.2 {a width-following charge rises with tau, the square-law charge falls} -body {
    set fast [slew::peak_current $step3]
    set slow [slew::peak_current [dict replace $step3 tau_in 9.9e-10]]
    set offset [expr {0.4 * [dict get $fast height]}]
    set results {}
    foreach kind {switch_charge edge_charge} {
        set charges {}
        foreach dip [list $fast $slow] {
            lappend charges [slew::$kind [dict create current 10e-6 beta 800e-6 \
                height [dict get $dip height] width [dict get $dip width] offset $offset]]
        }
        lappend results $kind [expr {[lindex $charges 1] > [lindex $charges 0] ? "rises" : "falls"}]
    }
    set results
} -result {switch_charge rises edge_charge falls}

# --- whole chain -------------------------------------------------------------

# alpha = 1: tau0 = 450 fC / (1.6 mA/V * 0.5 V) = 562.5 ps, and 0.05 / 0.45
# more gives 625 ps. I^2 = 6.48e-17 / (9 tau): 113.14 and 107.33 uA, dips at
# Mp2's gate half of R1 I: 0.56569 and 0.53666 V, widths 9e-14 / I: 795.5 and
# 838.5 ps. q = 4e-4 * w / (3 H) * (H - 0.1)^3 = 18.936 and 17.345 fC;
# 24 * 2 * 1.591 fC / 1.1 pF = 69.41 mV, over 50 mV a gain of 1.388.
test slew-5.1 {the chain's gain at one point, and its sign} -body {
    set values [dict merge $step1 $step3 {alpha 1 dvth 0.05 coupling 0.5
        beta 800e-6 offset 0.1 mirror 2 cout 1.1e-12}]
    set chain [slew::gain $values]
    list [rounded [dict get $chain tau1]] [rounded [dict get $chain charge0]] \
        [rounded [dict get $chain charge1]] [rounded [dict get $chain gain]]
} -result {6.25e-10 1.894e-14 1.735e-14 1.388}

test slew-5.2 {twice the output capacitance halves the gain} -body {
    set values [dict merge $step1 $step3 {dvth 0.05 coupling 0.8
        beta 800e-6 offset 0.1 mirror 2 cout 1.1e-12}]
    rounded [expr {[dict get [slew::gain $values] gain]
        / [dict get [slew::gain [dict replace $values cout 2.2e-12]] gain]}]
} -result 2

# --- bad input ---------------------------------------------------------------

test slew-6.1 {a missing value is named} -body {
    list [failure {slew::fall_time [dict remove $step1 vth]}] \
        [failure {slew::peak_current [dict remove $step3 r1]}] \
        [failure {slew::edge_charge {beta 1e-3 height 0.5 width 1e-9}}]
} -result {{missing value 'vth'} {missing value 'r1'} {missing value 'offset'}}

test slew-6.2 {a garbled value is named} -body {
    lmap text {abc 0x10 NaN {} 1.2.3} {
        failure {slew::fall_time [dict replace $step1 drive $text]}
    }
} -result {{value 'drive' is not a number: 'abc'} {value 'drive' is not a number: '0x10'} {value 'drive' is not a number: 'NaN'} {value 'drive' is not a number: ''} {value 'drive' is not a number: '1.2.3'}}

test slew-6.3 {values that are not a dict are refused} -body {
    failure {slew::fall_change {alpha 1.3 vth}}
} -result {values are not a dict: 'alpha 1.3 vth'}

test slew-6.4 {a zero load or width is refused} -body {
    list [failure {slew::fall_time [dict replace $step1 c 0]}] \
        [failure {slew::edge_charge {beta 1e-3 height 0.5 width -1e-9 offset 0}}]
} -result {{value 'c' must be above 0, not 0.0} {value 'width' must be above 0, not -1e-9}}

cleanupTests
