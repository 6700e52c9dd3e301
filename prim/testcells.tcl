# Test cells of the primitive library, one per generator
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc prim/testcells.tcl CELL

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root prim inverter_pair.tcl]

# one diode-connected device inside each ring type
proc pw::test_pw_guard_ring {} {
    set w 1.0
    set x 0.925
    set top [expr {$w + 0.52}]
    set shift 6.0
    pw::guard_ring [dict create cell pw_guard_ring_p box [list [expr {-$x}] -0.67 $x $top] \
        type ptap width 0.29 net VSS]
    pw::guard_ring [dict create cell pw_guard_ring_n \
        box [list [expr {$shift - $x}] -0.67 [expr {$shift + $x}] $top] type ntap width 0.29 net VDD]
    pw::newcell pw_guard_ring
    foreach part {p n} {
        magic::getcell pw_guard_ring_$part child 0 0 parent 0 0
    }

    # Magic extracts a pfet only with its well in the same cell
    pw::rect nwell [expr {$shift - $x - 0.47}] -1.43 [expr {$shift + $x + 0.47}] [expr {$top + 0.47}]

    foreach kind {n p} ox [list 0 $shift] dir {-1 1} net {ND PD} {
        pw::at $ox 0 1 1 {
            pw::finger_row $kind $w 0.15 2 0 {A} merged
            pw::vwire m2 0 -0.335 [expr {$w + 0.185}] 0.32
            pw::hwire m2 0.5 0 [expr {$dir * 1.9}] 0.32
        }
        set xp [expr {$ox + $dir * 1.9}]
        pw::pin $net m2 [expr {$xp - 0.16}] 0.34 [expr {$xp + 0.16}] 0.66
    }
    pw::pin VSS m1 [expr {-$x - 0.29}] -0.6 [expr {-$x}] -0.2
    pw::pin VDD m1 [expr {$shift + $x}] -0.6 [expr {$shift + $x + 0.29}] -0.2
    magic::select top cell
    magic::save pw_guard_ring
    return [pw::result]
}

proc pw::test_pw_inverter_pair {} {
    pw::inverter_pair {
        cell pw_inverter_pair wn 2.4 wp 4.8 l 0.15 fingers 2 dummies 1 ring 0.29
        gate_an GAN gate_ap GAP gate_bn GBN gate_bp GBP out_a OUTA out_b OUTB
        pullup VDD well VDD vss VSS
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
