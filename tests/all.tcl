# Test runner: every tests/*.test in its own tclsh, then "N passed, N failed"
# tclsh tests/all.tcl ?PATTERN ...?

set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]
set misses_file [file join $tests_dir known_misses.txt]

# problems that make the run fail, besides unlisted failures
set problems {}

proc problem {message} {
    global problems
    lappend problems $message
    puts "PROBLEM: $message"
}

# Read known_misses.txt into a dict: test name -> reason.
proc read_known_misses {path} {
    set known {}
    if {![file exists $path]} {
        return $known
    }
    if {[catch {
        set chan [open $path r]
        fconfigure $chan -encoding utf-8
        set text [read $chan]
        close $chan
    } message]} {
        problem "cannot read [file tail $path]: $message"
        return $known
    }
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            problem "[file tail $path]:$number: want a test name, then a\
                     reason: $line"
            continue
        }
        if {[dict exists $known $name]} {
            problem "[file tail $path]:$number: $name is listed twice"
            continue
        }
        dict set known $name $reason
    }
    return $known
}

# Pick the test files named by the patterns (all of them if none).
proc pick_files {tests_dir patterns} {
    set all [lsort [glob -nocomplain -types f -directory $tests_dir *.test]]
    if {![llength $patterns]} {
        return $all
    }
    set picked {}
    foreach pattern $patterns {
        set pattern [file rootname [file tail $pattern]]
        set matched 0
        foreach file $all {
            if {[string match $pattern [file rootname [file tail $file]]]} {
                set matched 1
                if {$file ni $picked} {
                    lappend picked $file
                }
            }
        }
        if {!$matched} {
            problem "no test file matches '$pattern'"
        }
    }
    return [lsort $picked]
}

# Run one test file in its own tclsh. Returns a dict: ok (the file ran and
# reported), total passed skipped failed (counts), and the names of the
# passed, skipped and failed tests.
proc run_file {file} {
    set tail [file tail $file]
    set result [dict create ok 0 total 0 passed 0 skipped 0 failed 0 \
        passed_names {} skipped_names {} failed_names {}]
    set status 0
    set command [list [info nameofexecutable] $file \
        -verbose {body pass skip error}]
    if {[catch {exec {*}$command << "" 2>@1} output options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {
                set status [lindex $code 2]
                regsub {\n?child process exited abnormally$} $output {} output
            }
            CHILDKILLED {
                puts $output
                problem "$tail was killed by [lindex $code 2]"
                return $result
            }
            default {
                problem "$tail could not be run: $output"
                return $result
            }
        }
    }

    # echo the output without the one-line-per-test PASSED notes
    set summaries {}
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> name]} {
            dict lappend result passed_names $name
            continue
        }
        puts $line
        if {[regexp {^\+\+\+\+ (\S+) SKIPPED: } $line -> name]} {
            dict lappend result skipped_names $name
        } elseif {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            # the closing line of a failure report; the opening line has
            # the description after the name
            dict lappend result failed_names $name
        } elseif {[regexp {^(.*):\tTotal\t([0-9]+)\tPassed\t([0-9]+)\tSkipped\t([0-9]+)\tFailed\t([0-9]+)$} \
                $line -> name total passed skipped failed]
                && $name eq $tail} {
            lappend summaries [list $total $passed $skipped $failed]
        }
    }

    if {[llength $summaries] != 1} {
        if {[llength $summaries] == 0} {
            problem "$tail crashed or did not call cleanupTests: no count line\
                     (exit status $status)"
        } else {
            problem "$tail printed [llength $summaries] count lines"
        }
        return $result
    }
    lassign [lindex $summaries 0] total passed skipped failed
    dict set result total $total
    dict set result passed $passed
    dict set result skipped $skipped
    dict set result failed $failed
    if {$total == 0} {
        problem "$tail reported no tests"
        return $result
    }
    if {$passed + $skipped + $failed != $total} {
        problem "$tail: counts do not add up ($total total, $passed passed,\
                 $skipped skipped, $failed failed)"
        return $result
    }
    if {[llength [dict get $result failed_names]] != $failed} {
        problem "$tail reported $failed failed but named\
                 [llength [dict get $result failed_names]]; cannot match\
                 them against the known misses"
        return $result
    }
    if {$status != 0 && $failed == 0} {
        problem "$tail exited with status $status after all its tests passed\
                 (an error after cleanupTests?)"
        return $result
    }
    dict set result ok 1
    return $result
}

proc main {arguments} {
    global tests_dir root misses_file env
    set patterns $arguments
    if {![llength $patterns] && [info exists env(PW_TESTS)]} {
        set patterns $env(PW_TESTS)
    }
    cd $root
    set known [read_known_misses $misses_file]
    set files [pick_files $tests_dir $patterns]
    if {![llength $files]} {
        problem "no test files to run"
    }

    set passed 0
    set failed 0
    set skipped 0
    set unlisted {}
    set misses {}
    set notes {}
    set seen {}
    foreach file $files {
        set tail [file tail $file]
        puts "---- $tail"
        flush stdout
        set result [run_file $file]
        incr passed [dict get $result passed]
        incr failed [dict get $result failed]
        incr skipped [dict get $result skipped]
        foreach name [dict get $result failed_names] {
            lappend seen $name
            if {[dict exists $known $name]} {
                lappend misses "known miss: $name ($tail): [dict get $known $name]"
            } else {
                lappend unlisted "$name ($tail)"
            }
        }
        foreach name [dict get $result passed_names] {
            lappend seen $name
            if {[dict exists $known $name]} {
                lappend notes "note: $name ($tail) passes; its row in\
                               known_misses.txt can be removed"
            }
        }
        foreach name [dict get $result skipped_names] {
            lappend seen $name
            if {[dict exists $known $name]} {
                lappend notes "note: $name ($tail) is listed as a known miss\
                               but was skipped"
            }
        }
    }
    if {![llength $patterns]} {
        foreach name [dict keys $known] {
            if {$name ni $seen} {
                lappend notes "note: $name is listed in known_misses.txt but no\
                               test file ran it; its row can be removed"
            }
        }
    }

    puts ""
    foreach line [concat $misses $notes] {
        puts $line
    }
    foreach name $unlisted {
        puts "FAILED: $name"
    }
    global problems
    foreach message $problems {
        puts "PROBLEM: $message"
    }
    puts "test files [llength $files], skipped $skipped, known misses [llength $misses],\
          unlisted failures [llength $unlisted],\
          problems [llength $problems]"
    puts "$passed passed, $failed failed"
    flush stdout
    return [expr {[llength $unlisted] || [llength $problems] ? 1 : 0}]
}

exit [main $argv]
