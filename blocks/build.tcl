# Block builder: draws one block part from its generator and writes its GDS
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc blocks/build.tcl PART

set root [file normalize [file join [file dirname [info script]] ..]]
foreach file [lsort [glob [file join $root prim *.tcl]]] {
    if {[file tail $file] ni {draw.tcl testcells.tcl}} {
        source $file
    }
}
source [file join $root schematic hci_sensor.tcl]

# generators, by part
set generators {
    hci_front {hci_front.tcl front::build}
    hci_integrator {hci_integrator.tcl integrator::build}
    hci_drivers {hci_drivers.tcl drivers::build}
    hci_bias {hci_bias.tcl bias::build}
}
set part [lindex $argv end]
if {![dict exists $generators $part]} {
    puts stderr "build: no generator for '$part'"
    exit 2
}
lassign [dict get $generators $part] file command
source [file join $root blocks $file]

file mkdir [file join $root build mag] [file join $root build gds]
cd [file join $root build mag]
if {[catch {$command} result]} {
    puts stderr "build: $part: $::errorInfo"
    exit 1
}
magic::load $part -silent
magic::select top cell
magic::gds write [file join $root build gds $part.gds]
exit 0
