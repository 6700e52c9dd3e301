# Sensing chain of one sizing at the five corners, from deck to figure table
# tclsh bench/study/chain.tcl NAME ?OVERRIDES? ?CORNERS?

namespace eval chain {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]

    variable corners {tt ss_cold ff_hot sf_cold fs_hot}
    variable jobs 4

    # The decks are run from build/study/NAME, and they include the corner
    # wrappers by this relative path so that no absolute path gets written.
    variable models ../../../bench/study/models

    # capacitor corner, and the kit's MiM area capacitance (F/um2) and
    # edge growth (um) at each one
    variable cap_corner {tt nom ss_cold high ff_hot low sf_cold high fs_hot low}
    variable mim {nom {2.0e-15 0.15} high {2.23e-15 0.245} low {1.78e-15 0.055}}

    # Baseline sizes. Widths and lengths are in um, capacitors in F and
    # times in s. R1 is made of 8.32 um strips and Rb of one strip of rb_um.
    # A header width wh of 0 keeps the ideal VDDS source, and a reference
    # length lref of 0 keeps the ideal Iref. SENSE_B falls at sense_fall,
    # and 0 puts it low at the operating point already. With sleep 1 the
    # deck is a DC run in sleep mode instead of the measurement.
    variable baseline {
        vdd 1.8 dvth 0.05 vhn 1.8
        wn0 2.4 ln0 0.15 wp0 2.4 lp0 0.15
        cinv 280e-15
        wn1 1.0 ln1 0.15 wp1 8.0 lp1 0.15
        r1_strips 1 r1_parallel 1
        csemi 20e-15
        cc 53.045e-15
        rb_um 180.0
        wp2 4.0 lp2 0.25
        wn2 1.0 ln2 0.5 ratio 2
        iref 10e-9
        cl 1e-12
        wpch 2.0 lpch 0.15
        read 525e-9
        maxstep 20e-12
        wh 0 lh 0.5
        rep_ratio 1
        lref 0 wref 0.84
        sense_fall 10e-9
        sleep 0
    }
    variable strip_um 8.32
    variable edge 3e-10

    # longest device of the reference stack, and widest header finger (um)
    variable stack_um 8.0
    variable header_finger_um 5.0

    # ngspice settings of every run folder
    variable spiceinit [join {
        "set num_threads=1" "set ng_nomodcheck" "set norefvalue"
        "set numdgt=10" "set ngbehavior=hsa" ""} \n]

    variable measures {
        outs outr n1r_min n1s_min g2r_rest g2r_min g2s_min ip2_rest
        idd idds tfr tfs qfall qrise d2r_max
    }
    variable header_measures {vdds_rest vdds_min}
    variable bias_measures {gr_rest gr_min gr_end}
    variable reference_measures {iref_rest iref_end}
    variable sleep_measures {idd_sleep vdds_sleep ihdr_sleep}

    # figure, heading, format
    variable columns {
        discharge "common discharge V" %.3f
        dq_pct "dQ/Q %" %+.2f
        gain "gain mV/mV" %.3f
        n1_dip "n1 dip V" %.3f
        g2_dip "Mp2 gate dip V" %.3f
        ip2_rest_na "Mp2 rest nA" %.1f
        idd_ua "IDD uA" %.1f
        tf_ps "inv fall ps" %.0f
        dtf_pct "fall change %" %+.2f
        rise_share_pct "rising-edge share %" %.1f
    }
    variable header_columns {
        droop_rest_mv "VDDS rest drop mV" %.2f
        droop_mv "VDDS droop mV" %.1f
    }
    variable bias_columns {
        gr_dip_mv "bias dip mV" %.1f
        gr_drift_mv "bias drift mV" %+.1f
    }
    variable reference_columns {
        iref_ua "Iref 39 ns uA" %.3f
        iref_end_ua "Iref 519 ns uA" %.3f
    }
    variable sleep_columns {
        header_na "header nA" %.3f
        reference_na "reference nA" %.4f
        vdds_mv "VDDS mV" %.3f
        vdd_na "VDD nA" %.3f
    }

    variable queue {}
    variable active 0
    variable failures {}
}

proc chain::bad {message} {
    return -code error -errorcode {CHAIN BAD_INPUT} $message
}

# Baseline merged with the overrides, every value as a double
proc chain::sizes {overrides} {
    variable baseline
    if {[catch {dict size $overrides}]} {
        bad "overrides are not a Tcl dict: $overrides"
    }
    set sizes {}
    dict for {key value} $baseline {
        dict set sizes $key [expr {double($value)}]
    }
    dict for {key value} $overrides {
        if {![dict exists $baseline $key]} {
            bad "unknown size '$key'; the sizes are [dict keys $baseline]"
        }
        if {![string is double -strict $value]} {
            bad "size $key: not a number: '$value'"
        }
        dict set sizes $key [expr {double($value)}]
    }

    # options
    dict with sizes {}
    if {$sleep ni {0.0 1.0}} {
        bad "size sleep must be 0 or 1, not $sleep"
    }
    if {$sleep && $wh <= 0} {
        bad "the sleep run needs the header, so wh must be above 0"
    }
    if {$wh < 0 || $lref < 0} {
        bad "wh and lref must not be negative"
    }
    if {$sense_fall < 0 || $sense_fall > 29.7e-9} {
        bad "sense_fall must lie from 0 to 29.7 ns, since PRE_B rises at 30 ns"
    }
    if {$rep_ratio < 1} {
        bad "rep_ratio must be at least 1, not $rep_ratio"
    }
    return $sizes
}

# Side of a square cap_mim_m3_1 unit that gives c at the nominal corner
proc chain::mim_side {c} {
    return [expr {sqrt($c / 2e-15) - 0.15}]
}

proc chain::fet {name drain gate source body type w l {fingers 1}} {
    set area [expr {0.29 * $w}]
    set perimeter [expr {2.0 * ($w / $fingers + 0.29) * $fingers}]
    return [format "X%s %s %s %s %s sky130_fd_pr__%sfet_01v8 L=%s W=%s nf=%d\
        ad=%.4g as=%.4g pd=%.4g ps=%.4g" $name $drain $gate $source $body \
        $type $l $w $fingers $area $area $perimeter $perimeter]
}

proc chain::mim {name top bottom c} {
    set side [mim_side $c]
    return [format "X%s %s %s sky130_fd_pr__cap_mim_m3_1 W=%.3f L=%.3f" \
        $name $top $bottom $side $side]
}

# Strips in series between a and b, repeated in parallel
proc chain::resistor {name a b strips parallel length} {
    set lines {}
    for {set p 0} {$p < $parallel} {incr p} {
        set from $a
        for {set k 0} {$k < $strips} {incr k} {
            set to [expr {$k == $strips - 1 ? $b : "${name}_${p}_$k"}]
            lappend lines "X${name}_${p}_$k $from $to vss\
                sky130_fd_pr__res_high_po_0p35 L=$length"
            set from $to
        }
    }
    return $lines
}

proc chain::branch {sizes} {
    variable strip_um
    dict with sizes {}
    set fingers3 [expr {max(round($ratio), 1)}]

    set lines [list ".subckt branch inn inp vdd vdds vss pre_b clr gr out"]

    # inverter under test
    lappend lines [fet Mn0 inv inn vss vss n $wn0 $ln0]
    lappend lines [fet Mp0 inv inp vdd vdd p $wp0 $lp0]
    if {$cinv > 0} {
        lappend lines [mim Cinv inv vss $cinv]
    }

    # semi-inverter
    lappend lines [fet Mn1 sout inv vss vss n $wn1 $ln1]
    lappend lines [fet Mp1 sout inv n1 n1 p $wp1 $lp1]
    lappend lines {*}[resistor R1 vdds n1 [expr {int($r1_strips)}] \
        [expr {int($r1_parallel)}] $strip_um]
    if {$csemi > 0} {
        lappend lines [mim Csemi sout vss $csemi]
    }

    # Mp2, coupled from n1 and biased from the replica
    lappend lines [mim Cc g2 n1 $cc]
    lappend lines {*}[resistor Rb g2 gr 1 1 $rb_um]
    lappend lines [fet Mp2 d2m g2 vdds vdds p $wp2 $lp2]
    lappend lines "Vm2 d2m d2 0"

    # mirror, clamp and integrator
    lappend lines [fet Mn2 d2 d2 vss vss n $wn2 $ln2]
    lappend lines [fet Mn3 out d2 vss vss n [expr {$wn2 * $ratio}] $ln2 $fingers3]
    lappend lines [fet Mcl d2 clr vss vss n 0.5 0.15]
    lappend lines [fet Mpch out pre_b vdd vdd p $wpch $lpch]
    lappend lines [mim Cl out vss $cl]

    lappend lines ".ends branch"
    return $lines
}

# Option groups of the deck that sizes writes, beyond the base chain
proc chain::groups {sizes} {
    set groups {}
    if {[dict get $sizes wh] > 0} {
        lappend groups header
    }
    if {[dict get $sizes wh] > 0 || [dict get $sizes lref] > 0} {
        lappend groups bias
    }
    if {[dict get $sizes lref] > 0} {
        lappend groups reference
    }
    return $groups
}

# Measures of the deck that sizes writes
proc chain::measure_keys {sizes} {
    variable measures
    variable sleep_measures
    if {[dict get $sizes sleep]} {
        set keys $sleep_measures
        if {[dict get $sizes lref] > 0} {
            lappend keys iref_sleep
        }
        return $keys
    }
    set keys $measures
    foreach group [groups $sizes] {
        variable ${group}_measures
        lappend keys {*}[set ${group}_measures]
    }
    return $keys
}

proc chain::header {sizes} {
    variable header_finger_um
    dict with sizes {}
    set fingers [expr {2 * int(ceil($wh / (2 * $header_finger_um)))}]
    return [list "Vdds vddh 0 $vdd" \
        [fet Mhdr vdds clr vddh vddh p $wh $lh $fingers] \
        [fet Mvcl vdds clr vss vss n 0.5 0.15]]
}

# Replica sink, a stack of nfet_01v8 with the gates on VDD and lref long in
# all, metered by Vmref at its foot
proc chain::reference {sizes} {
    variable stack_um
    dict with sizes {}
    set count [expr {max(int(ceil($lref / $stack_um - 1e-9)), 1)}]
    set length [format %.4g [expr {$lref / $count}]]
    set lines {}
    set from gr
    for {set k 1} {$k <= $count} {incr k} {
        set to [expr {$k == $count ? "refm" : "ref$k"}]
        lappend lines [fet Mref$k $from vdd $to vss n $wref $length 2]
        set from $to
    }
    lappend lines "Vmref refm vss 0"
    return $lines
}

# Control lines of the measurement run
proc chain::transient {sizes} {
    dict with sizes {}
    set high [expr {0.9 * $vdd}]
    set low [expr {0.1 * $vdd}]
    set stop [format %.0f [expr {$read * 1e9 + 1}]]
    set step [format %.0f [expr {$maxstep * 1e12}]]
    set lines [list \
        ".control" \
        "set num_threads=1" \
        "tran 5p ${stop}n 0 ${step}p" \
        "meas tran outs find v(out_s) at=$read" \
        "meas tran outr find v(out_r) at=$read" \
        "meas tran n1r_min min v(xr.n1) from=40n to=520n" \
        "meas tran n1s_min min v(xs.n1) from=40n to=520n" \
        "meas tran g2r_rest find v(xr.g2) at=39n" \
        "meas tran g2r_min min v(xr.g2) from=40n to=520n" \
        "meas tran g2s_min min v(xs.g2) from=40n to=520n" \
        "meas tran ip2_rest find i(v.xr.vm2) at=39n" \
        "meas tran idd avg i(vdd) from=40n to=520n" \
        "meas tran idds avg i(vdds) from=40n to=520n" \
        "meas tran tfr trig v(xr.inv) val=$high fall=12 targ v(xr.inv) val=$low fall=12" \
        "meas tran tfs trig v(xs.inv) val=$high fall=12 targ v(xs.inv) val=$low fall=12" \
        "meas tran qfall integ i(v.xr.vm2) from=260n to=270n" \
        "meas tran qrise integ i(v.xr.vm2) from=270n to=280n" \
        "meas tran d2r_max max v(xr.d2) from=40n to=520n"]
    if {$wh > 0} {
        lappend lines "meas tran vdds_rest find v(vdds) at=39n" \
            "meas tran vdds_min min v(vdds) from=40n to=520n"
    }
    if {$wh > 0 || $lref > 0} {
        lappend lines "meas tran gr_rest find v(gr) at=39n" \
            "meas tran gr_min min v(gr) from=40n to=520n" \
            "meas tran gr_end find v(gr) at=519n"
    }
    if {$lref > 0} {
        lappend lines "meas tran iref_rest find i(vmref) at=39n" \
            "meas tran iref_end find i(vmref) at=519n"
    }
    return $lines
}

proc chain::deck {sizes corner title} {
    variable models
    variable edge
    dict with sizes {}

    set lines [list "* $title at $corner" ".include $models/$corner.spice"]
    lappend lines ".param dvth=$dvth"
    lappend lines {*}[branch $sizes]

    # supplies
    lappend lines "Vdd vdd 0 $vdd"
    if {$wh > 0} {
        lappend lines {*}[header $sizes]
    } else {
        lappend lines "Vdds vdds 0 $vdd"
    }
    lappend lines "Vss vss 0 0"

    # stimulus, or the sleep levels
    if {$sleep} {
        lappend lines "Vtn testn 0 0" "Vtp testp 0 $vdd" "Vage testn in_sn dc {dvth}"
        lappend lines "Vpre pre_b 0 $vdd" "Vclr clr 0 $vdd"
    } else {
        lappend lines "Vtn testn 0 PULSE(0 $vhn 40n $edge $edge 9.7n 20n 24)"
        lappend lines "Vtp testp 0 PULSE(0 $vdd 40n $edge $edge 9.7n 20n 24)"
        lappend lines "Vage testn in_sn dc {dvth}"
        lappend lines "Vpre pre_b 0 PWL(0 0 30n 0 30.3n 1.8)"
        if {$sense_fall > 0} {
            set fall [format %.4g [expr {$sense_fall * 1e9}]]
            set settled [format %.4g [expr {$sense_fall * 1e9 + 0.3}]]
            lappend lines "Vclr clr 0 PWL(0 1.8 ${fall}n 1.8 ${settled}n 0 520n 0 520.3n 1.8)"
        } else {
            lappend lines "Vclr clr 0 PWL(0 0 520n 0 520.3n 1.8)"
        }
    }

    # bias replica
    if {$lref > 0} {
        lappend lines {*}[reference $sizes]
    } else {
        lappend lines "Iref gr vss $iref"
    }
    set fingers [expr {max(round($rep_ratio), 1)}]
    lappend lines [fet Mp2rep gr gr vdds vdds p [expr {$wp2 * $rep_ratio}] $lp2 $fingers]

    # stressed and reference branches
    lappend lines "Xs in_sn testp vdd vdds vss pre_b clr gr out_s branch"
    lappend lines "Xr testn testp vdd vdds vss pre_b clr gr out_r branch"
    lappend lines ".option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7"

    if {$sleep} {
        lappend lines ".control" "set num_threads=1" "op" \
            "let idd_sleep = i(vdd)" \
            "let vdds_sleep = v(vdds)" \
            "let ihdr_sleep = i(vdds)"
        if {$lref > 0} {
            lappend lines "let iref_sleep = i(vmref)"
        }
    } else {
        lappend lines {*}[transient $sizes]
    }

    set fields [lmap key [measure_keys $sizes] {string cat $key "=\$&" $key}]
    lappend lines "echo RESULT [join $fields]" ".endc" ".end"
    return [join $lines \n]\n
}

proc chain::write {path text} {
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
}

# Wipe and fill the run folder of NAME; returns its path
proc chain::prepare {name sizes} {
    variable root
    variable spiceinit
    set folder [file join $root build study $name]
    file delete -force $folder
    file mkdir $folder
    write [file join $folder .spiceinit] $spiceinit
    set text ""
    dict for {key value} $sizes {
        append text "$key $value\n"
    }
    write [file join $folder params.txt] $text
    return $folder
}

# ngspice runner, at most $jobs at once

proc chain::fill {} {
    variable jobs
    variable queue
    variable active
    variable failures
    while {[llength $queue] && $active < $jobs} {
        set queue [lassign $queue deck]
        set log [file rootname $deck].log
        if {[catch {open |[list ngspice -b -o $log $deck << "" 2>@1] r} pipe]} {
            dict set failures $deck "cannot start ngspice: $pipe"
            continue
        }
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list [namespace current]::drain $pipe $deck]
        incr active
    }
}

proc chain::drain {pipe deck} {
    variable active
    variable failures
    read $pipe
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message]} {
        dict set failures $deck "ngspice failed: $message"
    }
    incr active -1
    fill
}

# Run the decks in folder; returns a dict deck -> reason for each one
# that failed
proc chain::run {folder decks} {
    variable queue $decks
    variable active 0
    variable failures {}
    set start [pwd]
    cd $folder
    try {
        fill
        while {$active > 0} {
            vwait [namespace current]::active
        }
    } finally {
        cd $start
    }
    return $failures
}

# The RESULT line of a log as a dict of numbers; keys are the measures
# that must be on it, by default those of the measurement deck
proc chain::results {log {keys {}}} {
    variable measures
    if {![llength $keys]} {
        set keys $measures
    }
    set name [file tail $log]
    if {[catch {open $log r} chan]} {
        bad "cannot read $name"
    }
    set text [read $chan]
    close $chan
    if {![regexp -line {^RESULT (.*)$} $text -> line]} {
        bad "$name has no RESULT line"
    }
    set number {^[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?$}
    set values {}
    foreach field [regexp -all -inline {\S+} $line] {
        if {![regexp {^(\w+)=(.*)$} $field -> key value] || ![regexp $number $value]} {
            bad "$name: garbled field '$field'"
        }
        dict set values $key $value
    }
    foreach key $keys {
        if {![dict exists $values $key]} {
            bad "$name: no value for $key"
        }
    }
    return $values
}

# Figures of one corner. A figure that cannot be formed is left empty.
proc chain::figures {sizes values} {
    set vdd [dict get $sizes vdd]
    set dvth [dict get $sizes dvth]
    dict with values {}

    set q_r [expr {$vdd - $outr}]
    set q_s [expr {$vdd - $outs}]
    set charge [expr {$qrise + $qfall}]
    dict set f discharge $q_r
    dict set f dq_pct [expr {$q_r > 1e-6 ? 100 * ($q_s - $q_r) / $q_r : ""}]
    dict set f gain [expr {$dvth != 0 ? ($outs - $outr) / $dvth : ""}]
    dict set f n1_dip [expr {$vdd - $n1r_min}]
    dict set f g2_dip [expr {$g2r_rest - $g2r_min}]
    dict set f ip2_rest_na [expr {1e9 * $ip2_rest}]
    dict set f idd_ua [expr {-1e6 * ($idd + $idds)}]
    dict set f tf_ps [expr {1e12 * $tfr}]
    dict set f dtf_pct [expr {100 * ($tfs - $tfr) / $tfr}]
    dict set f rise_share_pct [expr {$charge != 0 ? 100 * $qrise / $charge : ""}]
    if {[dict get $sizes wh] > 0} {
        dict set f droop_rest_mv [expr {1e3 * ($vdd - $vdds_rest)}]
        dict set f droop_mv [expr {1e3 * ($vdd - $vdds_min)}]
    }
    if {[dict get $sizes wh] > 0 || [dict get $sizes lref] > 0} {
        dict set f gr_dip_mv [expr {1e3 * ($gr_rest - $gr_min)}]
        dict set f gr_drift_mv [expr {1e3 * ($gr_end - $gr_rest)}]
    }
    if {[dict get $sizes lref] > 0} {
        dict set f iref_ua [expr {1e6 * $iref_rest}]
        dict set f iref_end_ua [expr {1e6 * $iref_end}]
    }
    return $f
}

# Sleep currents drawn from each supply, in nA
proc chain::sleep_figures {sizes values} {
    dict with values {}
    dict set f header_na [expr {-1e9 * $ihdr_sleep}]
    dict set f reference_na [expr {[info exists iref_sleep] ? 1e9 * $iref_sleep : ""}]
    dict set f vdds_mv [expr {1e3 * $vdds_sleep}]
    dict set f vdd_na [expr {-1e9 * $idd_sleep}]
    return $f
}

# Table columns of the deck that sizes writes
proc chain::columns {sizes} {
    variable columns
    variable sleep_columns
    if {[dict get $sizes sleep]} {
        return $sleep_columns
    }
    set chosen $columns
    foreach group [groups $sizes] {
        variable ${group}_columns
        lappend chosen {*}[set ${group}_columns]
    }
    return $chosen
}

# Table rows; rows is a list of {corner figures}, figures empty when the
# corner failed
proc chain::table {rows columns} {
    set headings [list corner]
    foreach {key heading format} $columns {
        lappend headings $heading
    }
    set lines [list "| [join $headings { | }] |"]
    lappend lines "|[string repeat ---| [llength $headings]]"
    foreach row $rows {
        lassign $row corner f
        set cells [list $corner]
        foreach {key heading format} $columns {
            if {![llength $f]} {
                lappend cells failed
            } elseif {[dict get $f $key] eq ""} {
                lappend cells n/a
            } else {
                lappend cells [format $format [dict get $f $key]]
            }
        }
        lappend lines "| [join $cells { | }] |"
    }
    return [join $lines \n]
}

# NAME ?OVERRIDES? ?CORNERS? -> {name overrides sizes corners}
proc chain::arguments {arguments usage} {
    variable corners
    if {![llength $arguments]} {
        bad "no run name given\n$usage"
    }

    # The shell splits an unquoted {vhn 1.2 cinv 140e-15} into words, so
    # we join everything after NAME again and read it as Tcl words.
    set name [lindex $arguments 0]
    set rest [join [lrange $arguments 1 end]]
    if {![string is list $rest] || [llength $rest] > 2} {
        bad "expected at most a dict of overrides and a list of corners\
             after the name, got: $rest\n$usage"
    }
    lassign $rest overrides chosen
    if {![regexp {^[A-Za-z0-9][A-Za-z0-9_.-]*$} $name]} {
        bad "bad run name '$name'\n$usage"
    }
    set sizes [sizes $overrides]
    if {[llength $rest] < 2} {
        set chosen $corners
    }
    foreach corner $chosen {
        if {$corner ni $corners} {
            bad "unknown corner '$corner'; the corners are $corners"
        }
    }
    if {![llength $chosen]} {
        bad "no corner given"
    }

    # The corner wrappers include the kit as $PDK_ROOT/sky130A/..., which
    # ngspice expands from the environment.
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)/sky130A]} {
        bad "PDK_ROOT must be set to the folder that holds sky130A"
    }
    return [list $name $overrides $sizes $chosen]
}

# Report the failures on stderr; returns 1 if there were any
proc chain::report {failures} {
    dict for {deck reason} $failures {
        puts stderr "chain: $deck: $reason"
    }
    return [expr {[dict size $failures] > 0}]
}

proc chain::main {arguments} {
    set usage "usage: tclsh bench/study/chain.tcl NAME ?OVERRIDES? ?CORNERS?"
    try {
        lassign [arguments $arguments $usage] name overrides sizes chosen
        set folder [prepare $name $sizes]
        set decks {}
        foreach corner $chosen {
            write [file join $folder $corner.spice] [deck $sizes $corner $name]
            lappend decks $corner.spice
        }
        set failures [run $folder $decks]

        set rows {}
        foreach corner $chosen {
            set f {}
            if {![dict exists $failures $corner.spice]} {
                try {
                    set values [results [file join $folder $corner.log] [measure_keys $sizes]]
                    if {[dict get $sizes sleep]} {
                        set f [sleep_figures $sizes $values]
                    } else {
                        set f [figures $sizes $values]
                    }
                } trap {CHAIN BAD_INPUT} {message} {
                    dict set failures $corner.spice $message
                }
            }
            lappend rows [list $corner $f]
        }
        set text [table $rows [columns $sizes]]
        write [file join $folder table.md] $text\n
    } trap {CHAIN BAD_INPUT} {message} {
        puts stderr "chain: error: $message"
        return 2
    }
    puts "$name {$overrides}"
    puts $text
    return [report $failures]
}

if {[info exists argv0] && [file tail $argv0] eq "chain.tcl"} {
    exit [chain::main $argv]
}
