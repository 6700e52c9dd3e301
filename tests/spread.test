# Mismatch spread by hand: kit laws, netlist moves and the linear sum
package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [info script]] helpers.tcl]
source [file join $root bench study spread.tcl]

proc rounded {value {digits 3}} {
    return [format %.${digits}f $value]
}

# --- kit laws ----------------------------------------------------------------

# 3.356 / sqrt(0.15) = 8.6651, times 1.41867, 1.21 and 1.37233 = 20.413 mV
# for one device, and sqrt(2) more for a pair
test spread-1.1 {an nfet_01v8 pair at 1 x 0.15 um gives the 28.9 mV hand value} -body {
    list [rounded [spread::sigma_fet nfet 1 0.15] 2] \
        [rounded [expr {sqrt(2) * [spread::sigma_fet nfet 1 0.15]}] 1]
} -result {20.41 28.9}

test spread-1.2 {a pfet_01v8 at 4 x 1 um follows the plain law} -body {
    rounded [spread::sigma_fet pfet 4 1]
} -result 2.928

test spread-1.3 {the nfet law falls with area, the pfet law with its square root} -body {
    list [expr {[spread::sigma_fet nfet 4 0.15] < [spread::sigma_fet nfet 1 0.15]}] \
        [rounded [expr {[spread::sigma_fet pfet 1 1] / [spread::sigma_fet pfet 4 1]}]]
} -result {1 2.000}

# 0.0347 / sqrt(0.35 * 100) and 0.028 / sqrt(25)
test spread-1.4 {a 100 um strip and a 5 x 5 um MiM unit} -body {
    list [rounded [expr {100 * [spread::sigma_res 100]}]] \
        [rounded [expr {100 * [spread::sigma_mim 5 5]}]]
} -result {0.587 0.560}

# divider 200 mV * sqrt(6) * 0.5866% = 2.874, pair sqrt(2) * 1.842 = 2.605,
# load sqrt(2) * 2.928 * 0.613 = 2.538, together 4.636 mV
test spread-1.5 {the hand sigma of V_TL} -body {
    lmap value [spread::sigma_level 1.8 100 4 1 0.613] {rounded $value 2}
} -result {4.64 2.87 2.61 2.54}

test spread-1.6 {a zero, negative or garbled size is refused} -body {
    lmap size {0 -1 abc {}} {
        catch {spread::sigma_fet nfet $size 0.15} message
        set message
    }
} -result {{W must be a positive number, not '0'} {W must be a positive number, not '-1'} {W must be a positive number, not 'abc'} {W must be a positive number, not ''}}

test spread-1.7 {an unknown FET kind is refused} -body {
    spread::sigma_fet nokit_fet 1 1
} -returnCodes error -result {unknown FET kind 'nokit_fet'}

test spread-1.8 {a device with no mismatch law is refused} -body {
    spread::sigma_of {XR9 a b VSS sky130_fd_pr__res_xhigh_po_0p35 L=10 mult=1}
} -returnCodes error -result {XR9: no mismatch law for 'sky130_fd_pr__res_xhigh_po_0p35'}

test spread-1.9 {a FET's sigma is in volts} -body {
    lassign [spread::sigma_of {XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1}] kind sigma
    list $kind [rounded [expr {1000 * $sigma}] 2]
} -result {fet 20.41}

# --- netlist moves -------------------------------------------------------------

set netlist ".subckt cell a b VSS
XR1_s vdds n1_s VSS sky130_fd_pr__res_high_po_0p35 L=8.32 mult=1 m=1
XCl_s out VSS sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1
XCl_r outr VSS sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1
.ends"

test spread-2.1 {a resistor is moved by its length, one branch only} -body {
    lassign [spread::shifted $netlist R1_s res 0.02] text shift
    list [lindex [regexp -inline {XR1_s \S+ \S+ \S+ \S+ L=\S+} $text] 0] $shift
} -result {{XR1_s vdds n1_s VSS sky130_fd_pr__res_high_po_0p35 L=8.4864} 0}

test spread-2.2 {a MiM is moved by its width, and its twin is left alone} -body {
    lassign [spread::shifted $netlist Cl_s mim 0.01] text
    list [lindex [regexp -inline {XCl_s \S+ \S+ \S+ W=\S+ L=\S+} $text] 0] \
        [lindex [regexp -inline {XCl_r \S+ \S+ \S+ W=\S+ L=\S+} $text] 0]
} -result {{XCl_s out VSS sky130_fd_pr__cap_mim_m3_1 W=22.4321 L=22.21} {XCl_r outr VSS sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21}}

test spread-2.3 {a device that is not there is refused} -body {
    spread::shifted $netlist Rb_s res 0.01
} -returnCodes error -result {no device Rb_s in the netlist}

# --- linear sum ----------------------------------------------------------------

# offset sqrt(2 * (3^2 + 4^2)) = 7.071, gain sqrt(0.02^2 + 0.01^2) = 0.02236;
# the common device moves the gain only
set nominal {gain_mv_per_mv 1.0 zero_offset_mv 0.0}
set results {
    A {gain_mv_per_mv 1.02 zero_offset_mv 3.0}
    B {gain_mv_per_mv 1.0 zero_offset_mv -4.0}
    C {gain_mv_per_mv 0.99 zero_offset_mv 1.0}
}
set sigmas {A 0.001 B 0.002 C 0.003}

test spread-3.1 {the sum of the one-sigma changes} -body {
    lassign [spread::combine $nominal $results $sigmas {A B} {C}] offset gain
    list [rounded $offset] [rounded $gain 5]
} -result {7.071 0.02236}

test spread-3.2 {the same devices in the other order give the same sums} -body {
    lassign [spread::combine $nominal $results $sigmas {B A} {C}] offset gain
    list [rounded $offset] [rounded $gain 5]
} -result {7.071 0.02236}

test spread-3.3 {a nominal gain of zero is refused} -body {
    spread::combine {gain_mv_per_mv 0 zero_offset_mv 0} $results $sigmas {A B} {C}
} -returnCodes error -result {the nominal gain is zero}

# --- figures of a run ------------------------------------------------------------

test spread-4.1 {the figures of the corner} -body {
    spread::figures "spread tt: gain_mv_per_mv=0.9861, zero_offset_mv=1.2, vtl_mv=1187.2" \
        spread {gain_mv_per_mv zero_offset_mv}
} -result {gain_mv_per_mv 0.9861 zero_offset_mv 1.2 vtl_mv 1187.2}

test spread-4.2 {a missing figure fails} -body {
    spread::figures "spread tt: gain_mv_per_mv=0.9861" spread {gain_mv_per_mv zero_offset_mv}
} -returnCodes error -result {no zero_offset_mv in the output}

test spread-4.3 {a garbled figure fails} -body {
    spread::figures "spread tt: gain_mv_per_mv=nan, zero_offset_mv=1.2" spread {gain_mv_per_mv zero_offset_mv}
} -returnCodes error -result {gain_mv_per_mv is not a number: 'nan'}

test spread-4.4 {output of another corner fails} -body {
    spread::figures "spread ff_hot: gain_mv_per_mv=0.8, zero_offset_mv=1.2" spread {gain_mv_per_mv}
} -returnCodes error -result {no figures of tt in the output}

cleanupTests
