# Tests of bench/study/crossing.tcl, with printed figures in tests/cases/crossing/
package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] bench study crossing.tcl]
set cases [file join $here cases crossing]

proc good {args} {
    set values [dict create gain_mv_per_mv 1.0 nonlinearity_pct 2 range_mv 100 \
        zero_offset_mv 0 order_change_mv 0 start_change_mv 0 read_droop_mv 0.01]
    return [dict merge $values $args]
}

# grid
test cases-count {30 crossings at 1.8 V, 6 at low supply and the typical corner} -body {
    set names [lmap case [crossing::cases] {lindex $case 0}]
    list [llength $names] [llength [lsort -unique $names]] [lindex $names 0] \
        [lsearch -inline $names sf_m40_high_lv] [lsearch -inline $names fs_125_low]
} -result {37 37 tt sf_m40_high_lv fs_125_low}

test config-nominal {the typical corner has no passive levels, the others have both} -body {
    set text [crossing::config {{tt tt 27 1.8 nominal} {ss_m40_low ss -40 1.62 low}}]
    list [regexp -all {res = } $text] [regexp -all {cap = "low"} $text] \
        [string match {*temp = -40*vdd = 1.62*} $text] [string match {*vdd = 1.62*} $text]
} -result {1 1 0 1}

# netlist
test use-netlist {another netlist goes into the configuration and gets a folder of its own} -setup {
    set saved [list $crossing::folder $crossing::schematic]
    set netlist build/study/crossing_test_netlist/hci_sensor.spice
    file mkdir [file join $crossing::root [file dirname $netlist]]
    close [open [file join $crossing::root $netlist] w]
} -body {
    crossing::use $netlist
    list [file tail $crossing::folder] \
        [string match "*schematic = \"$netlist\"*" [crossing::config {{tt tt 27 1.8 nominal}}]]
} -cleanup {
    lassign $saved crossing::folder crossing::schematic
    file delete -force [file join $crossing::root [file dirname $netlist]]
} -result {crossing_crossing_test_netlist 1}

test use-default {no netlist keeps the schematic and the folder} -body {
    crossing::use ""
    list [file tail $crossing::folder] $crossing::schematic
} -result {crossing build/spice/hci_sensor.spice}

test use-missing {a netlist that is not there fails} -body {
    crossing::use build/study/absent/hci_sensor.spice
} -returnCodes error -match glob -result {no netlist*}

test use-absolute {a netlist outside the root's terms fails} -body {
    crossing::use /hci_sensor.spice
} -returnCodes error -match glob -result {*relative to the project's root*}

# limits
test misses-none {a case inside every limit misses nothing} -body {
    crossing::misses tt [good gain_mv_per_mv 0.5 nonlinearity_pct 10 range_mv 80 \
        zero_offset_mv -2..2 read_droop_mv 0.2]
} -result {}

test misses-just-past {each limit just past is a miss} -body {
    lmap {figure value} {
        gain_mv_per_mv 0.4999 nonlinearity_pct 10.01 range_mv 79 zero_offset_mv 2.01
        zero_offset_mv -2.01 order_change_mv 0.21 start_change_mv 0.21 read_droop_mv 0.21
    } {
        crossing::misses tt [good $figure $value]
    }
} -result {{{gain_mv_per_mv 0.4999}} {{nonlinearity_pct 10.01}} {{range_mv 79}} {{zero_offset_mv 2.01}} {{zero_offset_mv -2.01}} {{order_change_mv 0.21}} {{start_change_mv 0.21}} {{read_droop_mv 0.21}}}

test misses-range-ends {either end of a printed range can miss} -body {
    list [crossing::misses tt [good zero_offset_mv -2.5..0.1]] \
        [crossing::misses tt [good zero_offset_mv 0.1..2.5]]
} -result {{{zero_offset_mv -2.5..0.1}} {{zero_offset_mv 0.1..2.5}}}

test misses-missing {a figure that was not printed is a miss} -body {
    crossing::misses tt [dict remove [good] range_mv]
} -result {{range_mv missing}}

test misses-garbled {a garbled figure fails} -body {
    crossing::misses tt [good gain_mv_per_mv 0x10]
} -returnCodes error -match glob -result {*not a number*}

test misses-three-ends {a value with two range marks fails} -body {
    crossing::misses tt [good gain_mv_per_mv 1..2..3]
} -returnCodes error -match glob -result {*not a value or range*}

test room-edges {the room is 0.6 mV/mV at the sign-off corners and 0.55 at the crossings} -body {
    list [crossing::short_of_room a {gain_mv_per_mv 0.599} 1] \
        [crossing::short_of_room a {gain_mv_per_mv 0.6} 1] \
        [crossing::short_of_room a {gain_mv_per_mv 0.549} 0] \
        [crossing::short_of_room a {gain_mv_per_mv 0.55} 0] \
        [crossing::short_of_room a {} 0]
} -result {1 0 1 0 1}

# deck
test fast-deck {the test signal gets 40 ps edges and keeps its 50% duty} -body {
    crossing::fast_deck "Vtest in_n 0 PULSE(0 {vdd} 500n 300p 300p 9.7n 20n 24)\nVpark p 0 PWL(0 0 5n 0 5.3n 1)" 40
} -result "Vtest in_n 0 PULSE(0 {vdd} 500n 40p 40p 9960p 20n 24)\nVpark p 0 PWL(0 0 5n 0 5.3n 1)"

test fast-deck-none {a deck without the test-signal pulse fails} -body {
    crossing::fast_deck "Vtest in_n 0 PULSE(0 {vdd} 500n 100p 100p 9.9n 20n 24)" 40
} -returnCodes error -match glob -result {*no single test-signal pulse*}

# table of printed figures
test table-cases {each case is marked, and a case that printed nothing misses every row} -setup {
    set saved $crossing::folder
    set crossing::folder $cases
} -body {
    lassign [crossing::table] text status
    set lines [split $text \n]
    list $status \
        [lindex [lsearch -inline $lines "| tt |*"] end-1] \
        [lindex [split [lsearch -inline $lines "| ss_m40_low |*"] |] end-1] \
        [lindex [split [lsearch -inline $lines "| ff_125_high_lv |*"] |] end-1] \
        [lindex [split [lsearch -inline $lines "| tt_40ps |*"] |] end-1] \
        [lindex [split [lsearch -inline $lines "| ss_cold_40ps |*"] |] end-1] \
        [string match "*gain_mv_per_mv missing*" [lsearch -inline $lines "| sf_m40_low |*"]]
} -cleanup {
    set crossing::folder $saved
} -result {1 none { short of the layout's gain room } { nonlinearity_pct 10.01 } { none } { short of the layout's gain room } 1}

test table-missing {a run that left no printed figures fails} -setup {
    set saved $crossing::folder
    set crossing::folder [file join $cases nothing]
} -body {
    crossing::table
} -cleanup {
    set crossing::folder $saved
} -returnCodes error -match glob -result {cannot read*}

cleanupTests
