# hci_front layout: the block builder, the twin checks and the built part
package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [info script]] helpers.tcl]
source [file join $root prim draw.tcl]
source [file join $root blocks hci_front.tcl]

proc read_text {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

# run blocks/build.tcl in Magic from a scratch folder; return its exit status and output
proc build_part {args} {
    global root
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : [file join / tmp]}]
    set dir [file join $base pw_build_[pid]_[clock clicks]]
    file mkdir $dir
    set here [pwd]
    cd $dir
    try {
        set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
        set status 0
        if {[catch {exec timeout 300 magic -dnull -noconsole -rcfile $rc \
                [file join $root blocks build.tcl] {*}$args 2>@1} output options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                error "magic did not run: $output"
            }
            set status [lindex $code 2]
        }
    } finally {
        cd $here
        file delete -force $dir
    }
    return [list $status $output]
}

# a twin pair of FETs, as front::table gives them
proc twins {name kind sizes {twin_sizes {}}} {
    if {$twin_sizes eq {}} {
        set twin_sizes $sizes
    }
    dict create ${name}_s [list $kind {out_s in_s VSS VSS} $sizes] \
        ${name}_r [list $kind {out_r in_r VSS VSS} $twin_sizes]
}

# block builder
test build-unknown {an unknown part stops the builder with status 2} -body {
    lassign [build_part hci_nothing] status output
    list $status [regexp -line {^build: no generator for 'hci_nothing'$} $output]
} -result {2 1}
test build-no-part {the builder fails without a part} -body {
    lassign [build_part] status output
    list [expr {$status != 0}] [regexp -line {^build: no generator for } $output]
} -result {1 1}

# twins
test device-size {twins of different size are refused, by name} -body {
    set table [dict merge [twins Mn0 nfet {4 0.15 4} {4 0.15 2}] [twins Mn1 nfet {1 0.15 2}]]
    front::device $table Mn0
} -returnCodes error -match glob -result {hci_front: Mn0_s and Mn0_r differ in kind or size*}
test device-kind {twins of different kind are refused} -body {
    set table [dict create Mp1_s {pfet {a b c d} {8 0.15 2}} Mp1_r {nfet {a b c d} {8 0.15 2}}]
    front::device $table Mp1
} -returnCodes error -match glob -result {hci_front: Mp1_s and Mp1_r differ*}
test device-missing {a branch without its twin is refused} -body {
    set table [dict merge [twins Mn0 nfet {4 0.15 4}] [dict create Mn1_s {nfet {a b c d} {1 0.15 2}}]]
    front::device $table Mn1
} -returnCodes error -result {hci_front: the device table has no Mn1_r}
test device-pair {matching twins give one device with the nets of both} -body {
    front::device [twins Mn1 nfet {1 0.15 2}] Mn1
} -result {kind nfet s {out_s in_s VSS VSS} r {out_r in_r VSS VSS} sizes {1 0.15 2}}

# fingers
test fingers-odd {an odd finger count is refused} -body {
    front::fingers [dict create sizes {3 0.15 3}]
} -returnCodes error -match glob -result {hci_front: nf = 3 is odd*}
test fingers-split {W is split evenly over the fingers} -body {
    front::fingers [dict create sizes {1 0.15 2}]
} -result {0.5 0.15 2}

# The device table as it stands must pass every check that front::cells
# makes before it draws anything.
source [file join $root schematic hci_sensor.tcl]

test table-twins {every device of the part has a matching twin and an even finger count} -body {
    set table [front::table]
    lmap name {Mn0 Mp0 Mpu Mn1 Mp1 R1 Cinv Csemi} {
        set device [front::device $table $name]
        if {[dict get $device kind] in {nfet pfet}} {
            front::fingers $device
        }
        dict get $device kind
    }
} -result {nfet pfet pfet nfet pfet res mim mim}

# the part, from the log that make writes next to its GDS
set build_log [file join $root build mag hci_front.log]

proc build_lines {path} {
    if {![file exists $path]} {
        error "no build/mag/hci_front.log: run make build/gds/hci_front.gds first"
    }
    regexp -all -inline -line {^hci_front: .*$} [read_text $path]
}

test build-log {the part builds and reports its area and the n-well on n1} -body {
    set lines [build_lines $build_log]
    list [llength [lsearch -all -regexp $lines {^hci_front: bbox }]] \
        [llength [lsearch -all -regexp $lines {^hci_front: n-well of each Mp1 on n1, }]]
} -result {1 1}
test build-centred {the part is centred on the mirror axis} -body {
    set line [lsearch -inline -regexp [build_lines $build_log] {^hci_front: bbox }]
    if {![regexp {^hci_front: bbox (\S+) (\S+) (\S+) (\S+),} $line -> x1 y1 x2 y2]} {
        error "no bbox line in build/mag/hci_front.log"
    }
    expr {abs($x1 + $x2) < 1e-6}
} -result 1

cleanupTests
