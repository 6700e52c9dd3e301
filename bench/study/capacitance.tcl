# Capacitance budget of the HCI sensor's inner nets, from study netlists with one added capacitor to VSS
# tclsh bench/study/capacitance.tcl run|budget ?--least-gain MV_PER_MV?

source [file join [file dirname [file normalize [info script]]] variant.tcl]
source [file join $variant::root model kit.tcl]
source [file join $variant::root model slew.tcl]

namespace eval capacitance {
    variable root $::variant::root
    variable relative build/study/capacitance
    variable folder [file join $root $relative]
    variable table [file join $folder runs.txt]
    variable budget_file [file join $root checks capacitance_budget.txt]
    variable signoff_values [file join $root build signoff hci_sensor spec values.csv]
    variable corners {tt sf_cold ff_hot}
    variable signoff_corners {tt ss_cold ff_hot sf_cold fs_hot}
    variable parallel 4

    # gain row, and the part of the zero-stress row that the pairs may take
    variable gain_floor 0.5
    variable matching_total_mv 1.0
    variable matching_ceiling_ff 0.1

    # Added capacitance in fF: both branches, then the stressed branch only.
    # On the nets that matter, the larger value moves the gain by about
    # 0.03 mV/mV or more and the zero-stress reading by 1 mV or more, well
    # above the floor runs below. A net whose gain rises, or falls slowly,
    # gets its largest value as its budget, so those values sit at or above
    # the wiring that we expect.
    variable branch_nets {
        inv  {both {20 40}    stressed {2 4}}
        sout {both {1 2}      stressed {0.05 0.1}}
        n1   {both {1 2}      stressed {0.15 0.3}}
        g2   {both {0.5 1}    stressed {0.05 0.1}}
        d2   {both {10 20}    stressed {2 4}}
        OUT  {both {20 40}    stressed {5 10}}
        DRV  {both {1 2}      stressed {0.25 0.5}}
        G    {both {1 2}      stressed {0.25 0.5}}
        xa   {both {20 40}    stressed {1 2}}
        pg   {both {20 40}    stressed {0.5 1}}
    }
    # gr and vref barely move the gain, so their budget is the larger value,
    # which lies above their extracted wiring in hci_bias (136 and 48 fF)
    variable shared_nets {
        vtl  {both {250 500}}
        vdds {both {150 300}}
        gr   {both {100 200}}
        vref {both {100 200}}
    }

    # 1 aF on one of these stressed nets moves the reading by 2 uV at most,
    # so whatever these runs change is the numerical floor of the deck
    variable floor_cases {OUT 0.001 inv 0.001 d2 0.001 xa 0.001}

    variable columns {run corner net where value_ff gain_mv_per_mv zero_offset_mv seconds}

    # MiM law of the kit at tt (2 fF/um2, each side grown by 0.15 um), for
    # Cc in the hand estimate of g2
    variable mim_ff_per_um2 2.0
    variable mim_grow_um 0.15
}

proc capacitance::bad {message} {
    return -code error -errorcode {CAPACITANCE BAD_INPUT} $message
}

# A finite decimal number, as figures.tcl reads one
proc capacitance::number {text where} {
    if {![regexp {^[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?$} $text]} {
        bad "$where: not a number: '$text'"
    }
    return [expr {double($text)}]
}

proc capacitance::positive {text where} {
    set value [number $text $where]
    if {$value <= 0} {
        bad "$where: a capacitance must be above 0 fF, not $text"
    }
    return $value
}

# Flat names of a net in the stressed and the reference branch
proc capacitance::twins {net} {
    if {[string is upper $net]} {
        return [list ${net}_S ${net}_R]
    }
    return [list ${net}_s ${net}_r]
}

proc capacitance::nets {} {
    variable branch_nets
    variable shared_nets
    return [concat [dict keys $branch_nets] [dict keys $shared_nets]]
}

proc capacitance::pairs {} {
    variable branch_nets
    return [dict keys $branch_nets]
}

# The netlist text with one capacitor to VSS on each of the given flat nets,
# placed inside the hci_sensor subcircuit. caps is a list of {net value-fF}.
proc capacitance::insert {text caps} {
    set lines [split [string map [list "\n+" " "] $text] \n]
    set start [lsearch -all -nocase -regexp $lines {^\.subckt\s+hci_sensor(\s|$)}]
    if {[llength $start] != 1} {
        bad "the netlist has [llength $start] hci_sensor subcircuits, not 1"
    }
    set end -1
    for {set index $start} {$index < [llength $lines]} {incr index} {
        if {[regexp -nocase {^\.ends\M} [lindex $lines $index]]} {
            set end $index
            break
        }
    }
    if {$end < 0} {
        bad "the hci_sensor subcircuit has no .ends"
    }

    # nodes of the subcircuit, from its pins and its device lines
    set nodes {}
    foreach line [lrange $lines $start $end-1] {
        foreach field [lrange [regexp -all -inline {\S+} $line] 1 end] {
            if {[string first = $field] < 0} {
                dict set nodes $field 1
            }
        }
    }

    set added {}
    foreach cap $caps {
        lassign $cap net value
        positive $value "capacitance on $net"
        if {![dict exists $nodes $net]} {
            bad "no net $net in the hci_sensor subcircuit"
        }
        if {[dict exists $added $net]} {
            bad "net $net is given twice"
        }
        dict set added $net "Cstudy_$net $net VSS ${value}f"
    }
    if {![dict size $added]} {
        return [join $lines \n]
    }
    return [join [linsert $lines $end {*}[dict values $added]] \n]
}

# Every study case as {run where net value flat-nets}, the baseline first
# and the floor runs last
proc capacitance::cases {} {
    variable branch_nets
    variable shared_nets
    variable floor_cases
    set cases [list [list base none - 0 {}]]
    dict for {net values} $branch_nets {
        lassign [twins $net] stressed reference
        foreach value [dict get $values both] {
            lappend cases [list both_${net}_$value both $net $value [list $stressed $reference]]
        }
        foreach value [dict get $values stressed] {
            lappend cases [list stressed_${net}_$value stressed $net $value [list $stressed]]
        }
    }
    dict for {net values} $shared_nets {
        foreach value [dict get $values both] {
            lappend cases [list both_${net}_$value both $net $value [list $net]]
        }
    }
    foreach {net value} $floor_cases {
        lappend cases [list floor_${net}_$value floor $net $value [lrange [twins $net] 0 0]]
    }
    return $cases
}

# Study folder of one case: its netlist and configuration
proc capacitance::prepare {source case} {
    variable folder
    variable relative
    lassign $case run where net value flat
    set here [file join $folder $run]
    file delete -force $here
    file mkdir $here
    set caps [lmap name $flat {list $name $value}]
    variant::write_text [file join $here hci_sensor.spice] [insert $source $caps]\n
    variant::write_text [file join $here capacitance.toml] [variant::config \
        $relative/$run/hci_sensor.spice \
        [list [list mismatch build/bench/tb_mismatch.spice "tclsh bench/figures.tcl mismatch"]]]
}

# With --samples 0 the mismatch rows are left out and the deck runs once,
# on the nominal devices
proc capacitance::command {run corner} {
    variable relative
    set here $relative/$run
    return [list signoff sim $here/capacitance.toml mismatch --schematic \
        --corner $corner --samples 0 -j 1 --out $here/$corner]
}

# "name = value" lines of a figures log
proc capacitance::log_figures {text} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+) = (\S+)\s*$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

# Figures of one finished run, checked to come from nominal devices
proc capacitance::run_figures {run corner} {
    variable folder
    set here [file join $folder $run $corner spec mismatch $corner]
    set deck [variant::read_text [file join $here run.sp]]
    if {![regexp -line {^\.param MC_MM_SWITCH=0\s*$} $deck]} {
        bad "$run at $corner: the deck does not switch mismatch off"
    }
    set values [log_figures [variant::read_text [file join $here post.log]]]
    set figures {}
    foreach key {gain_mv_per_mv zero_offset_mv} {
        if {![dict exists $values $key]} {
            bad "$run at $corner: no $key in post.log"
        }
        lappend figures [number [dict get $values $key] "$run at $corner $key"]
    }
    return $figures
}

# Runs every job, at most `parallel` at once. jobs is a list of
# {key command}; returns a dict key -> {status output seconds}.
proc capacitance::simulate {jobs} {
    variable parallel
    variable running {}
    variable finished {}
    set queue $jobs
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $parallel} {
            set queue [lassign $queue job]
            lassign $job key command
            set chan [open |[concat $command {2>@1}] r]
            fconfigure $chan -blocking 0
            dict set running $chan [list $key [clock milliseconds] ""]
            fileevent $chan readable [list capacitance::collect $chan]
        }
        vwait capacitance::finished
    }
    return $finished
}

proc capacitance::collect {chan} {
    variable running
    variable finished
    lassign [dict get $running $chan] key start output
    append output [read $chan]
    if {![eof $chan]} {
        dict set running $chan [list $key $start $output]
        return
    }
    fconfigure $chan -blocking 1
    set status [catch {close $chan}]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    dict unset running $chan
    dict set finished $key [list $status $output $seconds]
}

# Run every case at every corner and write the table; returns the number of
# runs that failed
proc capacitance::run_study {} {
    variable root
    variable relative
    variable folder
    variable table
    variable corners
    variable columns
    variable parallel
    cd $root
    set source [variant::read_text [file join $root build spice hci_sensor.spice]]
    file delete -force $folder
    file mkdir $folder
    set jobs {}
    foreach case [cases] {
        prepare $source $case
        foreach corner $corners {
            lappend jobs [list [list [lindex $case 0] $corner] [command [lindex $case 0] $corner]]
        }
    }

    set start [clock milliseconds]
    set results [simulate $jobs]
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]

    set lines [list "# generated by tclsh bench/study/capacitance.tcl run" "# [join $columns]"]
    set failed 0
    set total 0.0
    foreach case [cases] {
        lassign $case run where net value
        foreach corner $corners {
            lassign [dict get $results [list $run $corner]] status output seconds
            set total [expr {$total + $seconds}]
            file mkdir [file join $folder $run $corner]
            variant::write_text [file join $folder $run $corner sim.txt] $output
            if {$status} {
                set figures {failed failed}
            } elseif {[catch {run_figures $run $corner} figures]} {
                puts stderr "capacitance: $figures"
                set figures {failed failed}
            }
            if {"failed" in $figures} {
                puts stderr "capacitance: $run at $corner failed, see $relative/$run/$corner/sim.txt"
                incr failed
            } else {
                set figures [lmap figure $figures {format %.4f $figure}]
            }
            lappend lines [join [list $run $corner $net $where $value {*}$figures [format %.1f $seconds]]]
        }
    }
    lappend lines [format "# %d runs, %d at once, in %.0f s; %.0f s of one core" \
        [llength $jobs] $parallel $wall $total]
    variant::write_text $table [join $lines \n]\n
    puts [lindex $lines end]
    return $failed
}

# The study table as a list of dicts, one per run. Every line must parse,
# every value must be above 0 fF, and no run may have failed.
proc capacitance::read_table {path} {
    variable columns
    if {![file isfile $path]} {
        bad "no table $path; run tclsh bench/study/capacitance.tcl run first"
    }
    set name [file tail $path]
    set rows {}
    set seen {}
    set number 0
    foreach line [split [variant::read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set where "$name:$number"
        if {[llength $fields] != [llength $columns]} {
            bad "$where: [llength $fields] columns, [llength $columns] wanted: $line"
        }
        set row {}
        foreach column $columns field $fields {
            dict set row $column $field
        }
        if {"failed" in $fields} {
            bad "$where: run [dict get $row run] at [dict get $row corner] failed"
        }
        switch -- [dict get $row where] {
            none {
                if {[number [dict get $row value_ff] $where] != 0} {
                    bad "$where: the baseline must add 0 fF"
                }
            }
            both - stressed - floor {
                positive [dict get $row value_ff] $where
            }
            default {
                bad "$where: unknown branches '[dict get $row where]'; they are none, both, stressed and floor"
            }
        }
        foreach column {value_ff gain_mv_per_mv zero_offset_mv seconds} {
            dict set row $column [number [dict get $row $column] "$where $column"]
        }
        set key [list [dict get $row corner] [dict get $row net] [dict get $row where] [dict get $row value_ff]]
        if {[dict exists $seen $key]} {
            bad "$where: $key is given twice"
        }
        dict set seen $key 1
        lappend rows $row
    }
    if {![llength $rows]} {
        bad "table $path has no runs"
    }
    return $rows
}

# Sensitivities per net and corner from the table rows. For each net the
# figure is the steeper of the two secants from the baseline, so a slight
# curvature counts against the budget. Returns a dict
# net -> corner -> {gain zero largest gain_ratio zero_ratio}, where gain is
# mV/mV per fF with both branches loaded, zero the zero-stress mV per fF
# with the stressed branch loaded (empty for a shared net), largest the
# largest value loaded on both branches, and each ratio the secant of the
# smaller value over that of the larger.
proc capacitance::sensitivities {rows nets pairs corners} {
    set base {}
    set points {}
    foreach row $rows {
        set corner [dict get $row corner]
        switch -- [dict get $row where] {
            none {
                dict set base $corner $row
                continue
            }
            floor {
                continue
            }
        }
        dict lappend points [list [dict get $row net] [dict get $row where] $corner] \
            [list [dict get $row value_ff] [dict get $row gain_mv_per_mv] [dict get $row zero_offset_mv]]
    }

    set result {}
    foreach corner $corners {
        if {![dict exists $base $corner]} {
            bad "no baseline run at $corner"
        }
        set gain0 [dict get $base $corner gain_mv_per_mv]
        set zero0 [dict get $base $corner zero_offset_mv]
        foreach net $nets {
            set kinds [expr {$net in $pairs ? {both stressed} : {both}}]
            set figures [dict create zero {} zero_ratio {}]
            foreach where $kinds {
                set key [list $net $where $corner]
                if {![dict exists $points $key] || [llength [dict get $points $key]] != 2} {
                    bad "$net: wanted two runs with $where branches at $corner"
                }
                lassign [lsort -real -index 0 [dict get $points $key]] small large
                if {[lindex $small 0] == [lindex $large 0]} {
                    bad "$net: the two runs with $where branches at $corner add the same capacitance"
                }
                if {$where eq "both"} {
                    set slopes [lmap point [list $small $large] {
                        expr {([lindex $point 1] - $gain0) / [lindex $point 0]}
                    }]
                    dict set figures gain [least {*}$slopes]
                    dict set figures gain_ratio [ratio {*}$slopes]
                    dict set figures largest [lindex $large 0]
                } else {
                    set slopes [lmap point [list $small $large] {
                        expr {([lindex $point 2] - $zero0) / [lindex $point 0]}
                    }]
                    dict set figures zero [steepest {*}$slopes]
                    dict set figures zero_ratio [ratio {*}$slopes]
                }
            }
            dict set result $net $corner $figures
        }
    }
    return $result
}

proc capacitance::least {args} {
    return [tcl::mathfunc::min {*}$args]
}

# The value of largest magnitude, with its sign
proc capacitance::steepest {args} {
    set pick [lindex $args 0]
    foreach value $args {
        if {abs($value) > abs($pick)} {
            set pick $value
        }
    }
    return $pick
}

proc capacitance::ratio {small large} {
    if {$large == 0} {
        return ""
    }
    return [expr {$small / $large}]
}

# Most negative gain change per fF over the corners
proc capacitance::worst_gain {figures corners} {
    return [least {*}[lmap corner $corners {dict get $figures $corner gain}]]
}

# Largest zero-stress change per fF over the corners, as a magnitude
proc capacitance::worst_zero {figures corners} {
    return [tcl::mathfunc::max {*}[lmap corner $corners {
        expr {abs([dict get $figures $corner zero])}
    }]]
}

# Capacitance budget of each net in fF: half the gain margin in equal
# shares, each divided by the net's worst gain change per fF, never above
# the largest value simulated. worst and largest are dicts by net.
proc capacitance::gain_budget {worst largest least_gain} {
    variable gain_floor
    set margin [expr {$least_gain - $gain_floor}]
    if {$margin <= 0} {
        bad "least gain $least_gain mV/mV leaves no margin above $gain_floor mV/mV"
    }
    set share [expr {$margin / 2.0 / [dict size $worst]}]
    set budget {}
    dict for {net slope} $worst {
        set ceiling [dict get $largest $net]
        if {$slope >= 0} {
            dict set budget $net $ceiling
        } else {
            dict set budget $net [expr {min($ceiling, $share / -$slope)}]
        }
    }
    return $budget
}

# Gain cost of capacitances on the nets, in mV/mV, against half the margin.
# Returns {cost half-margin nets-over-budget ok}.
proc capacitance::gain_cost {worst budget least_gain capacitances} {
    variable gain_floor
    set half [expr {($least_gain - $gain_floor) / 2.0}]
    set cost 0.0
    set over {}
    dict for {net value} $capacitances {
        if {![dict exists $worst $net]} {
            bad "no budget for net $net"
        }
        set value [number $value "capacitance on $net"]
        if {$value < 0} {
            bad "capacitance on $net is below 0: $value"
        }
        set slope [dict get $worst $net]
        if {$slope < 0} {
            set cost [expr {$cost - $slope * $value}]
        }
        if {$value > [dict get $budget $net] * (1 + 1e-9)} {
            lappend over $net
        }
    }
    set ok [expr {![llength $over] && $cost <= $half * (1 + 1e-9)}]
    return [list $cost $half $over $ok]
}

# Matching limit of each pair in fF. The pairs share total mV of
# zero-stress reading, each at most ceiling fF: limit = min(ceiling, t/z)
# with t chosen so that the sum of z * limit is exactly total, or every
# pair at the ceiling if that costs no more. z is a dict by pair of the
# worst zero-stress mV per fF. Returns {limits t}; t is empty when every
# pair sits at the ceiling.
proc capacitance::matching_limits {z {total ""} {ceiling ""}} {
    variable matching_total_mv
    variable matching_ceiling_ff
    if {$total eq ""} {
        set total $matching_total_mv
    }
    if {$ceiling eq ""} {
        set ceiling $matching_ceiling_ff
    }
    set full 0.0
    dict for {pair value} $z {
        if {$value < 0} {
            bad "pair $pair: a zero-stress figure is a magnitude, not $value"
        }
        set full [expr {$full + $ceiling * $value}]
    }
    set limits {}
    if {$full <= $total} {
        dict for {pair value} $z {
            dict set limits $pair $ceiling
        }
        return [list $limits ""]
    }

    # water-filling: pairs whose cost at the ceiling is below t keep the
    # ceiling, the rest share what is left equally
    set costs [lsort -real [lmap {pair value} $z {expr {$ceiling * $value}}]]
    set left $total
    set count [llength $costs]
    foreach cost $costs {
        set level [expr {$left / $count}]
        if {$cost >= $level} {
            break
        }
        set left [expr {$left - $cost}]
        incr count -1
    }
    dict for {pair value} $z {
        if {$ceiling * $value <= $level} {
            dict set limits $pair $ceiling
        } else {
            dict set limits $pair [expr {$level / $value}]
        }
    }
    return [list $limits $level]
}

# Least gain over the five sign-off corners, from the values.csv of a
# sign-off run, which must be newer than the netlist when one is given.
# Returns {gain corner}.
proc capacitance::least_signoff_gain {path {netlist ""}} {
    variable signoff_corners
    if {![file isfile $path]} {
        bad "no $path; run signoff run signoff/hci_sensor.toml or give --least-gain"
    }
    if {$netlist ne "" && [file mtime $netlist] > [file mtime $path]} {
        bad "$path is older than $netlist; run signoff run signoff/hci_sensor.toml again or give --least-gain"
    }
    set lines [split [string trim [variant::read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        bad "$path: unexpected header '[lindex $lines 0]'"
    }
    set gains {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[lindex $fields 0] ne "gain"} {
            continue
        }
        if {[llength $fields] != 5} {
            bad "$path: garbled line '$line'"
        }
        lassign $fields row corner value
        dict set gains $corner [number $value "$path gain at $corner"]
    }
    foreach corner $signoff_corners {
        if {![dict exists $gains $corner]} {
            bad "$path: no gain at $corner"
        }
    }
    set pick [lindex $signoff_corners 0]
    foreach corner $signoff_corners {
        if {[dict get $gains $corner] < [dict get $gains $pick]} {
            set pick $corner
        }
    }
    return [list [dict get $gains $pick] $pick]
}

# Per-net figures and budgets from the table rows. Returns a dict with
# figures (as sensitivities gives them), worst, z, budget, limits, level
# and margin.
proc capacitance::budget {rows least_gain nets pairs corners} {
    variable gain_floor
    set figures [sensitivities $rows $nets $pairs $corners]
    set worst {}
    set largest {}
    set z {}
    foreach net $nets {
        dict set worst $net [worst_gain [dict get $figures $net] $corners]
        dict set largest $net [dict get $figures $net [lindex $corners 0] largest]
        if {$net in $pairs} {
            dict set z $net [worst_zero [dict get $figures $net] $corners]
        }
    }
    lassign [matching_limits $z] limits level
    return [dict create figures $figures worst $worst z $z \
        budget [gain_budget $worst $largest $least_gain] limits $limits \
        level $level margin [expr {$least_gain - $gain_floor}]]
}

# The budget file: a generated line, a summary, the column heading and
# one line per net, with - where a net has no pair
proc capacitance::budget_text {result nets corners least_gain source command} {
    variable matching_total_mv
    set margin [dict get $result margin]
    set level [dict get $result level]
    set lines [list "# generated by $command" \
        [format "# least gain %s mV/mV (%s), margin %.4g mV/mV, half of it in %d equal shares;\
            pairs share %g mV at a level of %s mV" $least_gain $source $margin [llength $nets] \
            $matching_total_mv [expr {$level eq "" ? "none" : [format %.4g $level]}]] \
        "# gain_CORNER: gain change, mV/mV per fF on both branches; zero_CORNER: zero-stress reading, mV per fF on the stressed branch" \
        "# net [join [lmap corner $corners {set corner gain_$corner}]] [join [lmap corner $corners {set corner zero_$corner}]] budget_ff match_ff"]
    foreach net $nets {
        set cells [list $net]
        foreach corner $corners {
            lappend cells [format %.4g [dict get $result figures $net $corner gain]]
        }
        foreach corner $corners {
            set value [dict get $result figures $net $corner zero]
            lappend cells [expr {$value eq "" ? "-" : [format %.4g $value]}]
        }
        lappend cells [format %.3g [dict get $result budget $net]]
        if {[dict exists $result limits $net]} {
            lappend cells [format %.3g [dict get $result limits $net]]
        } else {
            lappend cells -
        }
        lappend lines [join $cells]
    }
    return [join $lines \n]\n
}

# Linearity and floor, printed with the budget: each secant of the smaller
# value over that of the larger, the largest zero-stress reading of a run
# with both branches loaded alike, and the changes of the floor runs
proc capacitance::report {rows result nets corners} {
    set lines [list "| net | corner | gain per fF | ratio | zero stress per fF | ratio |" "|---|---|---|---|---|---|"]
    foreach net $nets {
        foreach corner $corners {
            set figures [dict get $result figures $net $corner]
            set cells [list $net $corner [format %.4g [dict get $figures gain]]]
            foreach key {gain_ratio zero zero_ratio} {
                set value [dict get $figures $key]
                lappend cells [expr {$value eq "" ? "-" : [format %.3g $value]}]
            }
            lappend lines "| [join $cells { | }] |"
        }
    }
    set base {}
    foreach row $rows {
        if {[dict get $row where] eq "none"} {
            dict set base [dict get $row corner] $row
        }
    }
    set symmetry 0.0
    set floors {}
    foreach row $rows {
        set corner [dict get $row corner]
        if {[dict get $row where] ni {both floor}} {
            continue
        }
        if {![dict exists $base $corner]} {
            bad "no baseline run at $corner"
        }
        set zero [expr {[dict get $row zero_offset_mv] - [dict get $base $corner zero_offset_mv]}]
        if {[dict get $row where] eq "both"} {
            set symmetry [expr {max($symmetry, abs($zero))}]
            continue
        }
        lappend floors [format "floor at %s, %s fF on %s: gain %+.4f mV/mV, zero stress %+.4f mV" \
            $corner [dict get $row value_ff] [dict get $row net] \
            [expr {[dict get $row gain_mv_per_mv] - [dict get $base $corner gain_mv_per_mv]}] $zero]
    }
    lappend lines [format "largest change of the zero-stress reading with both branches loaded alike: %.4f mV" $symmetry]
    return [join [concat $lines $floors] \n]
}

# Hand estimate of the zero-stress reading per fF on g2_s, in mV. The
# added capacitance cuts the coupling kappa = Cc / (Cc + C_g2) by
# Cc / kappa over Cc / kappa + added, and step 4 of the slew model turns the
# lower dip into less charge per edge, which leaves OUT_S higher.
proc capacitance::g2_hand {values} {
    lassign [slew::take $values {kappa cc_ff added_ff beta height width offset edges mirror cout_ff}] \
        kappa cc added beta height width offset edges mirror cout
    slew::positive $values {kappa cc_ff added_ff edges mirror cout_ff}
    set total [expr {$cc / $kappa}]
    set lower [expr {$height * $total / ($total + $added)}]
    set charge [slew::edge_charge [dict create beta $beta height $height width $width offset $offset]]
    set less [slew::edge_charge [dict create beta $beta height $lower width $width offset $offset]]
    return [expr {1e18 * $edges * $mirror * ($charge - $less) / $cout / $added}]
}

# The hand estimate agrees when it has the sign of the simulated figure and
# lies within a factor of 2 of it
proc capacitance::agrees {hand simulated} {
    if {$hand == 0 || $simulated == 0 || ($hand > 0) != ($simulated > 0)} {
        return 0
    }
    set ratio [expr {$hand / $simulated}]
    return [expr {$ratio >= 0.5 && $ratio <= 2.0}]
}

# The values of g2_hand at tt, from the slew model's tables and the
# netlist's Cc, for the largest value simulated on g2_s
proc capacitance::g2_values {added} {
    variable root
    variable mim_ff_per_um2
    variable mim_grow_um
    set kit [dict get [kit::read_table [file join $root model kit_values.txt]] tt]
    set block [dict get [kit::read_table [file join $root model block_values.txt]] tt]
    set card [dict get [kit::device_cards \
        [variant::read_text [file join $root build spice hci_sensor.spice]] Cc_s] Cc_s]
    set cc [expr {$mim_ff_per_um2 * ([kit::parameter $card W] + $mim_grow_um)
        * ([kit::parameter $card L] + $mim_grow_um)}]
    return [dict create kappa [dict get $kit coupling] cc_ff $cc added_ff $added \
        beta [expr {1e-6 * [dict get $kit beta_ua_per_v2]}] \
        height [dict get $block g2_r_v] width [expr {1e-12 * [dict get $block n1_r_width_ps]}] \
        offset [expr {[dict get $kit vt2_v] - [dict get $block rest_v]}] \
        edges $slew::edges mirror [dict get $kit mirror] cout_ff [dict get $kit c_out_ff]]
}

proc capacitance::main {arguments} {
    variable corners
    variable table
    variable budget_file
    variable signoff_values
    variable root
    set usage "usage: tclsh bench/study/capacitance.tcl run|budget ?--least-gain MV_PER_MV?"
    try {
        set arguments [lassign $arguments mode]
        if {$mode ni {run budget}} {
            bad $usage
        }
        set least ""
        if {[llength $arguments] == 2 && [lindex $arguments 0] eq "--least-gain"} {
            set least [number [lindex $arguments 1] --least-gain]
        } elseif {[llength $arguments]} {
            bad $usage
        }
        if {$least eq ""} {
            lassign [least_signoff_gain $signoff_values \
                [file join $root build spice hci_sensor.spice]] least corner
            set source "$corner, build/signoff/hci_sensor/spec/values.csv"
        } else {
            set source "given on the command line"
        }

        set failed 0
        if {$mode eq "run"} {
            set failed [run_study]
        }
        set command "tclsh bench/study/capacitance.tcl [join [concat $mode $arguments]]"
        if {$failed} {
            puts stderr "capacitance: $failed runs failed; no budget written"
            return 1
        }
        set rows [read_table $table]
        set result [budget $rows $least [nets] [pairs] $corners]
        variant::write_text $budget_file [budget_text $result [nets] $corners $least $source $command]
        puts [report $rows $result [nets] $corners]
        puts "[file tail $budget_file] written"

        # hand estimate of g2 at tt beside the simulated figure
        set added 0.0
        foreach row $rows {
            if {[dict get $row net] eq "g2" && [dict get $row where] eq "stressed"} {
                set added [expr {max($added, [dict get $row value_ff])}]
            }
        }
        set values [g2_values $added]
        set hand [g2_hand $values]
        set simulated [dict get $result figures g2 tt zero]
        puts [format "g2_s at tt: hand %+.1f mV/fF (kappa %.4f, Cc %.2f fF, %.2f fF added),\
            simulated %+.1f mV/fF, %s" $hand [dict get $values kappa] [dict get $values cc_ff] \
            $added $simulated [expr {[agrees $hand $simulated] ? "within a factor of 2 and of the same sign"
                : "NOT within a factor of 2 or of another sign"}]]
    } trap {CAPACITANCE BAD_INPUT} {message} {
        puts stderr "capacitance: error: $message"
        return 2
    } trap {VARIANT BAD_INPUT} {message} {
        puts stderr "capacitance: error: $message"
        return 2
    }
    return 0
}

if {[info exists argv0] && [file tail $argv0] eq "capacitance.tcl"} {
    exit [capacitance::main $argv]
}
