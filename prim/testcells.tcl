# Test-cell builder: draws one pw_* test cell and writes its GDS
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc prim/testcells.tcl CELL

set root [file normalize [file join [file dirname [info script]] ..]]
foreach file [lsort [glob [file join $root prim *.tcl]]] {
    if {[file tail $file] ni {draw.tcl testcells.tcl}} {
        source $file
    }
}

# build: make the cell and write its GDS
set cell [lindex $argv end]
if {[info commands pw::test_$cell] eq ""} {
    puts stderr "testcells: unknown test cell '$cell'"
    exit 2
}
file mkdir [file join $root build mag] [file join $root build gds]
cd [file join $root build mag]
if {[catch {pw::test_$cell} result]} {
    puts stderr "testcells: $cell: $result"
    exit 1
}
magic::load $cell -silent
magic::select top cell
magic::gds write [file join $root build gds $cell.gds]
puts "$cell: bbox [dict get $result bbox]"
exit 0
