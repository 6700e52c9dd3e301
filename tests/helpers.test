# Reading spec values from a sign-off run
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

proc with_values {name body} {
    global root
    set ::env(PW_VALUES) [file join $root tests cases helpers $name]
    try {
        uplevel 1 $body
    } finally {
        unset ::env(PW_VALUES)
    }
}

test values-read {a row is read at its corner} -body {
    with_values values.csv { list [signoff_value r_a tt] [signoff_value r_a ss_cold] }
} -result {37000 30000}
test values-missing-row {a row that is not there fails} -body {
    with_values values.csv { signoff_value r_b tt }
} -returnCodes error -match glob -result {*0 values for row r_b*}
test values-missing-file {a missing file fails} -body {
    with_values nothing.csv { signoff_value r_a tt }
} -returnCodes error -match glob -result {no *nothing.csv*}
test values-garbled {a value that is no number fails} -body {
    with_values garbled_value.csv { signoff_value r_a tt }
} -returnCodes error -match glob -result {*not a number*}
test values-header {a file with another header fails} -body {
    with_values bad_header.csv { signoff_value r_a tt }
} -returnCodes error -match glob -result {*unexpected header*}

test values-quoted {a quoted place with a comma is read as one field} -body {
    with_values quoted.csv { list [signoff_value r_a tt] [signoff_value r_s "tt, sigma of 30 samples"] }
} -result {37000 0.5}

cleanupTests
