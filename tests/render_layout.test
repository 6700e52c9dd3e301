# Tests of doc/render_layout.py
package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root doc render_layout.py]
set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set folder [file join $base pw_render_[pid]]

# The tests fail rather than skip without KLayout's Python.
proc python {} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set: it must name a Python with the klayout module"
    }
    return $::env(PYTHON_EXE)
}

# one met1 box in cell "tiny"
proc tiny_gds {} {
    global folder
    set path [file join $folder tiny.gds]
    set code {
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("tiny")
cell.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 4000, 2000))
layout.write(sys.argv[1])
}
    exec [python] -c $code $path 2>@1
    return $path
}

# Run the script. Returns {exit-status output}.
proc render {gds cell png} {
    global script
    set status 0
    if {[catch {exec [python] $script $gds $cell $png 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

proc first_bytes {path} {
    set chan [open $path rb]
    set bytes [read $chan 8]
    close $chan
    return $bytes
}

set fresh {
    file delete -force $folder
    file mkdir $folder
}
set tidy {
    file delete -force $folder
}

test render-1.1 {a missing GDS fails and writes no picture} -setup $fresh -body {
    set png [file join $folder out.png]
    lassign [render [file join $folder nothing.gds] tiny $png] status message
    list $status [string match "*no GDS file*" $message] [file exists $png]
} -cleanup $tidy -result {1 1 0}

test render-1.2 {a cell that is not in the GDS fails and writes no picture} -setup $fresh -body {
    set png [file join $folder out.png]
    lassign [render [tiny_gds] other $png] status message
    list $status [string match "*no cell other*" $message] [file exists $png]
} -cleanup $tidy -result {1 1 0}

test render-1.3 {a folder that does not exist fails} -setup $fresh -body {
    set png [file join $folder missing out.png]
    lassign [render [tiny_gds] tiny $png] status message
    list $status [string match "*cannot write*" $message] [file exists $png]
} -cleanup $tidy -result {1 1 0}

test render-2.1 {a small cell is written as a PNG} -setup $fresh -body {
    set png [file join $folder out.png]
    lassign [render [tiny_gds] tiny $png] status message
    list $status $message [expr {[first_bytes $png] eq "\x89PNG\r\n\x1a\n"}] \
        [glob -nocomplain -tails -directory $folder *.png]
} -cleanup $tidy -result {0 {} 1 out.png}

cleanupTests
