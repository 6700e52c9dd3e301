# HCI sensor schematic: generated views, device kinds and the drive level
package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [info script]] helpers.tcl]

proc read_text {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

# device lines of a netlist as {name model} pairs; anything else fails
proc devices {path} {
    set found {}
    set text [string map [list "\n+" " "] [read_text $path]]
    foreach line [split $text \n] {
        if {$line eq "" || [string match {\**} $line] || [string match .* $line]} {
            continue
        }
        if {![regexp {^(X\S+)\s.*\s(sky130_fd_pr__\S+)\s} $line -> name model]} {
            error "not a kit device: $line"
        }
        lappend found $name $model
    }
    return $found
}

# The schematics and symbols of the block and its parts are written by
# schematic/hci_sensor.tcl, so the committed files must be exactly what it
# writes now.
set views {}
foreach cell {hci_sensor hci_front hci_integrator hci_drivers hci_bias} {
    lappend views $cell.sch $cell.sym
}

test generated-views {the committed schematics and symbols match the device table} -setup {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] pw_hci_[pid]]
    file mkdir $folder
} -body {
    exec [info nameofexecutable] [file join $root schematic hci_sensor.tcl] $folder
    set differ {}
    foreach view $views {
        if {[read_text [file join $folder $view]] ne [read_text [file join $root schematic $view]]} {
            lappend differ $view
        }
    }
    list [lsort [glob -tails -directory $folder *]] $differ
} -cleanup {
    file delete -force $folder
} -result [list [lsort $views] {}]

# ports of each part, derived from the table
source [file join $root schematic hci_sensor.tcl]

test part-ports {every part has VDD, VSS, its block ports and the nets it shares} -body {
    lmap part $hci::parts {
        list $part [hci::part_ports $part]
    }
} -result {{hci_front {VDD iopin VSS iopin IN_SP ipin IN_RP ipin PU_B ipin G_S ipin G_R ipin vdds iopin n1_s iopin n1_r iopin}} {hci_integrator {VDD iopin VSS iopin PRE_B ipin OUT_S opin OUT_R opin clamp ipin vdds iopin gr iopin n1_s iopin n1_r iopin}} {hci_drivers {VDD iopin VSS iopin IN_SN ipin IN_RN ipin SENSE_B ipin DRV_S opin DRV_R opin en ipin vdds iopin vtl iopin}} {hci_bias {VDD iopin VSS iopin SENSE_B ipin PRE_B ipin en opin clamp opin vdds iopin gr iopin vtl iopin}}}

test part-devices {every device of the table is in exactly one part} -body {
    set owners {}
    foreach {part title devices} [hci::devices] {
        foreach {name kind nets sizes} $devices {
            dict lappend owners $name $part
        }
    }
    list [dict size $owners] [dict size [dict filter $owners script {name list} {expr {[llength $list] != 1}}]] \
        [lsort -unique [concat {*}[dict values $owners]]]
} -result {93 0 {hci_bias hci_drivers hci_front hci_integrator}}

test device-kinds {the netlist holds only the four kit devices of the primitives} -body {
    set kinds {}
    foreach {name model} [devices [file join $root build spice hci_sensor.spice]] {
        dict incr kinds $model
    }
    lsort [dict keys $kinds]
} -result {sky130_fd_pr__cap_mim_m3_1 sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8 sky130_fd_pr__res_high_po_0p35}

test device-kinds-ideal {an ideal element in the netlist is refused} -setup {
    set path [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] pw_ideal_[pid].spice]
    set chan [open $path w]
    puts $chan ".subckt x a b\nXM1 a b b b sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1\nC1 a b 1p\n.ends"
    close $chan
} -body {
    devices $path
} -cleanup {
    file delete $path
} -returnCodes error -result {not a kit device: C1 a b 1p}

# V_TL is two thirds of VDD by the divider of three equal strips. A factor
# of 2, or the divider tapped at the wrong strip (0.6 or 1.2 V), is caught.
test drive-level {V_TL at tt lies within 3% of the divider's 1.2 V} -body {
    set log [file join $root build signoff hci_sensor spec sweep tt run.log]
    if {![regexp -line {^vtl_v = (\S+)$} [read_text $log] -> vtl]} {
        error "no vtl_v line in $log"
    }
    expr {abs($vtl - 1.2) / 1.2 < 0.03}
} -result 1

# variant netlists of the study
source [file join $root bench study variant.tcl]
set sample [join {
    ".subckt hci_sensor A B VSS"
    "XMn3_s A d2_s VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1"
    "XMn3_r B d2_r VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1"
    "XR1_s A B VSS sky130_fd_pr__res_high_po_0p35 L=8.32 mult=1 m=1"
    ".ends"} \n]

test variant-both {a name without suffix changes both branches, with new junctions} -body {
    set text [variant::netlist $sample {Mn3 {W 4 G clamp}}]
    list [llength [regexp -all -inline { clamp VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=2 ad=0.58 as=1.16 } $text]] \
        [string match "*XMn3_s A clamp*" $text]
} -result {2 1}
test variant-one {a name with its suffix changes one branch} -body {
    regexp -all { w=8 } [variant::netlist $sample {Mn3_s {W 8}}]
} -result 1
test variant-missing {a device that is not in the netlist fails} -body {
    variant::netlist $sample {Mn9 {W 4}}
} -returnCodes error -match glob -result {no device Mn9*}
test variant-resistor {only FETs can be changed} -body {
    variant::netlist $sample {R1_s {L 2}}
} -returnCodes error -match glob -result {*not a FET*}
test variant-strips {a resistor cut into strips keeps its ends, body and total length} -body {
    variant::netlist $sample {R1_s {strips 3}}
} -match glob -result {*
XR1_s_1 A R1_s_1 VSS sky130_fd_pr__res_high_po_0p35 L=2.77333 mult=1 m=1
XR1_s_2 R1_s_1 R1_s_2 VSS sky130_fd_pr__res_high_po_0p35 L=2.77333 mult=1 m=1
XR1_s_3 R1_s_2 B VSS sky130_fd_pr__res_high_po_0p35 L=2.77333 mult=1 m=1
.ends}
test variant-strips-count {a strip count below 2 or not a count fails} -body {
    list [catch {variant::netlist $sample {R1_s {strips 1}}} one] $one \
        [catch {variant::netlist $sample {R1_s {strips 2.5}}} two] $two
} -result {1 {XR1_s: strips must be a count of 2 or more, not '1'} 1 {XR1_s: strips must be a count of 2 or more, not '2.5'}}
test variant-key {an unknown key fails} -body {
    variant::netlist $sample {Mn3 {X 4}}
} -returnCodes error -match glob -result {*unknown key 'X'*}

test variant-config {a study configuration with a post script on one bench only} -body {
    variant::config build/study/x/hci_sensor.spice {
        {sweep build/bench/tb_sweep.spice "tclsh bench/figures.tcl sweep"}
        {op build/study/x/op.spice}
    }
} -result {include = "signoff/hci_sensor.limits.toml"
[[cell]]
name = "hci_sensor"
layout = ""
schematic = "build/study/x/hci_sensor.spice"
[[bench]]
name = "sweep"
deck = "build/bench/tb_sweep.spice"
post = "tclsh bench/figures.tcl sweep"
[[bench]]
name = "op"
deck = "build/study/x/op.spice"
}

test variant-figures-bench {figures are read for the bench named, and sweep by default} -body {
    set output "sweep tt: gain_mv_per_mv=1.07\nmismatch tt: gain_mv_per_mv=1.02, vtl_mv=1186"
    list [variant::figures $output] [variant::figures $output mismatch]
} -result {{tt {gain_mv_per_mv 1.07}} {tt {gain_mv_per_mv 1.02 vtl_mv 1186}}}

cleanupTests
