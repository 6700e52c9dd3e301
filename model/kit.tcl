# Kit values of the slew model from one-device decks of the block's own devices
# tclsh model/kit.tcl table   (signoff sim runs the measure and pair modes)

namespace eval kit {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {tt ss_cold ff_hot sf_cold fs_hot}

    # block devices that the deck copies, by the name of their reference twin
    variable devices {
        Mn0_r Mp0_r Mpu_r Cinv_r Mn1_r Mp1_r R1_r Csemi_r Cc_r Rb_r Mp2_r
        Mn2_r Mn3_r Cl_r
    }

    # gate sweep of the deck: 0.3 V and 31 steps of 50 mV
    variable sweep_start 0.3
    variable sweep_step 0.05
    variable sweep_points 31

    # fit windows of the gate drive in V, and for Mp2 of its current in A,
    # which spans the pulse currents of the block at every corner
    variable windows {nfet {0.8 1.5} mp1 {0.8 1.4} mp2 {2e-6 60e-6}}

    # Figures of the kit table and of the block table, in order
    variable kit_figures {
        vth_v alpha k_ua_per_um w_um alpha_fit_pct kp_ua_per_v_um wp_um
        beta_ua_per_v2 vt2_v r1_ohm c_inv_ff c_sout_ff c_n1_ff c_out_ff
        coupling mirror
    }
    variable block_figures {
        vtl_v rest_v tau_r_ps tau_s_ps gate_rise_ps n1_r_v n1_s_v n1_r_width_ps
        n1_s_width_ps g2_r_v g2_s_v q_r_fc q_s_fc q_r_period_fc
        q_s_period_fc discharge_v gain_mv_per_mv
    }
}

source [file join $kit::root bench figures.tcl]
source [file join $kit::root bench study variant.tcl]

proc kit::bad {message} {
    return -code error -errorcode {KIT BAD_INPUT} $message
}

# Exit status 2 for the bad input that any of the sourced scripts raises;
# any other error goes on
proc kit::bad_input {options message script} {
    if {[lindex [dict get $options -errorcode] 1] ne "BAD_INPUT"} {
        return -options $options $message
    }
    puts stderr "$script: error: $message"
    return -level 2 2
}

# Model name and parameters of each device, from a netlist's lines
proc kit::device_cards {text names} {
    set text [string map [list "\n+" " "] $text]
    set cards {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        set name [string range [lindex $fields 0] 1 end]
        if {[string toupper [string index $line 0]] ne "X" || $name ni $names} {
            continue
        }
        set at [lsearch -glob $fields sky130_fd_pr__*]
        if {$at < 0} {
            bad "$name has no kit model"
        }
        dict set cards $name [lrange $fields $at end]
    }
    foreach name $names {
        if {![dict exists $cards $name]} {
            bad "no device $name in the netlist"
        }
    }
    return $cards
}

# A parameter of a device card, such as W
proc kit::parameter {card key} {
    foreach field [lrange $card 1 end] {
        if {[regexp {^(\w+)=(.*)$} $field -> name value]
                && [string equal -nocase $name $key]} {
            return [figures::number $value "[lindex $card 0] $key"]
        }
    }
    bad "[lindex $card 0]: no parameter $key"
}

# "name = value" lines of an ngspice log
proc kit::log_values {text} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

# The values of one prefix, name_0 to name_N, as numbers
proc kit::series {values prefix count} {
    set list {}
    for {set index 0} {$index < $count} {incr index} {
        set key ${prefix}_$index
        if {![dict exists $values $key]} {
            bad "missing $key"
        }
        lappend list [figures::number [dict get $values $key] $key]
    }
    return $list
}

# Least-squares line through the points, as {slope intercept}
proc kit::fit_line {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        bad "a line needs two or more points, got [llength $xs] and [llength $ys]"
    }
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set spread [expr {$count * $sxx - $sx * $sx}]
    if {$spread <= 0} {
        bad "the points of a line fit all have the same x"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $spread}]
    return [list $slope [expr {($sy - $slope * $sx) / $count}]]
}

# Points of a sweep with the drive inside the window
proc kit::window {drives currents low high} {
    set xs {}
    set ys {}
    foreach x $drives y $currents {
        if {$x >= $low - 1e-9 && $x <= $high + 1e-9} {
            if {$y <= 0} {
                bad "current $y at $x V is not above 0"
            }
            lappend xs $x
            lappend ys $y
        }
    }
    if {[llength $xs] < 3} {
        bad "fewer than three points between $low and $high V"
    }
    return [list $xs $ys]
}

# Alpha-power fit I = KW (V - Vth)^alpha inside the window: the threshold
# that gives the least log error, in 1 mV steps. Returns
# {vth alpha kw worst_pct}.
proc kit::fit_alpha {drives currents low high} {
    lassign [window $drives $currents $low $high] xs ys
    set logs [lmap y $ys {expr {log($y)}}]
    set best {}
    for {set mv 0} {$mv < round(1000 * $low)} {incr mv} {
        set vth [expr {$mv / 1000.0}]
        lassign [fit_line [lmap x $xs {expr {log($x - $vth)}}] $logs] alpha ln_kw
        set error 0.0
        foreach x $xs y $logs {
            set error [expr {$error + pow($y - $ln_kw - $alpha * log($x - $vth), 2)}]
        }
        if {$best eq "" || $error < [lindex $best 0]} {
            set best [list $error $vth $alpha [expr {exp($ln_kw)}]]
        }
    }
    lassign $best error vth alpha kw
    set worst 0.0
    foreach x $xs y $ys {
        set fitted [expr {$kw * pow($x - $vth, $alpha)}]
        set worst [expr {max($worst, abs($fitted / $y - 1))}]
    }
    return [list $vth $alpha $kw [expr {100 * $worst}]]
}

# The drives at which the current lies between low and high
proc kit::current_span {drives currents low high} {
    set inside {}
    foreach x $drives y $currents {
        if {$y >= $low && $y <= $high} {
            lappend inside $x
        }
    }
    if {[llength $inside] < 3} {
        bad "fewer than three points between $low and $high A"
    }
    return [list [lindex $inside 0] [lindex $inside end]]
}

# Square-law fit I = beta / 2 (V - Vt)^2 inside the window, as {beta vt}
proc kit::fit_square {drives currents low high} {
    lassign [window $drives $currents $low $high] xs ys
    lassign [fit_line $xs [lmap y $ys {expr {sqrt($y)}}]] slope intercept
    if {$slope <= 0} {
        bad "the square root of the current does not rise with the drive"
    }
    return [list [expr {2 * $slope * $slope}] [expr {-$intercept / $slope}]]
}

# Kit figures of one corner from the deck's log and the device cards
proc kit::figures_of {values cards} {
    variable sweep_start
    variable sweep_step
    variable sweep_points
    variable windows
    set drives {}
    for {set index 0} {$index < $sweep_points} {incr index} {
        lappend drives [expr {$sweep_start + $index * $sweep_step}]
    }
    set result {}

    # Mn0: alpha-power law
    set w [parameter [dict get $cards Mn0_r] W]
    lassign [fit_alpha $drives [series $values nfet_id $sweep_points] \
        {*}[dict get $windows nfet]] vth alpha kw worst
    dict set result vth_v $vth
    dict set result alpha $alpha
    dict set result k_ua_per_um [expr {1e6 * $kw / $w}]
    dict set result w_um $w
    dict set result alpha_fit_pct $worst

    # Mp1: current linear in the overdrive
    set wp [parameter [dict get $cards Mp1_r] W]
    lassign [window $drives [series $values mp1_id $sweep_points] \
        {*}[dict get $windows mp1]] xs ys
    lassign [fit_line $xs $ys] slope
    dict set result kp_ua_per_v_um [expr {1e6 * $slope / $wp}]
    dict set result wp_um $wp

    # Mp2: square law
    set currents [series $values mp2_id $sweep_points]
    lassign [fit_square $drives $currents \
        {*}[current_span $drives $currents {*}[dict get $windows mp2]]] beta vt
    dict set result beta_ua_per_v2 [expr {1e6 * $beta}]
    dict set result vt2_v $vt

    # R1, loads and coupling as the deck prints them
    foreach key {r1_ohm c_inv_ff c_sout_ff c_n1_ff c_out_ff coupling} {
        if {![dict exists $values $key]} {
            bad "missing $key"
        }
        set value [figures::number [dict get $values $key] $key]
        if {$value <= 0} {
            bad "$key is $value, not above 0"
        }
        dict set result $key $value
    }
    dict set result mirror [expr {[parameter [dict get $cards Mn3_r] W]
        / [parameter [dict get $cards Mn2_r] W]}]
    return $result
}

# A deck from a template of model/: the corner's header, then the
# template without its title line and with every @KEY@ of the map replaced
proc kit::deck {header template map} {
    variable root
    set pairs {}
    dict for {key value} $map {
        lappend pairs @$key@ $value
    }
    set body [string map $pairs [variant::read_text [file join $root model $template]]]
    if {[regexp {@\w+@} $body unknown]} {
        bad "$template: nothing to put in for $unknown"
    }
    return ".include $header\n[regsub {^[^\n]*\n} $body {}]"
}

# Runs a template in the folder that signoff sim gives, as one ngspice
# thread, and returns the values that its log prints
proc kit::run {template map} {
    foreach name {SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists ::env($name)]} {
            bad "$name is not set; signoff sim runs this"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set path [file join $folder $template]
    set title "* ponder-wear slew model: [file rootname $template] at $::env(SIGNOFF_CORNER)"
    variant::write_text $path $title\n[deck $::env(SIGNOFF_HEADER) $template $map]
    set failed [catch {exec ngspice -b $path 2>@1} log]
    variant::write_text [file rootname $path].log $log
    if {$failed} {
        bad "ngspice failed on $path"
    }
    return [log_values $log]
}

proc kit::netlist_cards {names} {
    if {![info exists ::env(SIGNOFF_NETLIST)]} {
        bad "SIGNOFF_NETLIST is not set; signoff sim runs this"
    }
    return [device_cards [variant::read_text $::env(SIGNOFF_NETLIST)] $names]
}

# Kit values of one corner, from the block's own device cards
proc kit::measure {} {
    variable devices
    set cards [netlist_cards $devices]
    set map {}
    dict for {name card} $cards {
        dict set map $name [join $card]
    }
    dict for {key value} [figures_of [run kit.spice $map] $cards] {
        puts "$key = [format %.6g $value]"
    }
}

# Threshold difference of a 1 um pair of Mn0's model and length, one
# mismatch sample
proc kit::pair {} {
    set card [dict get [netlist_cards Mn0_r] Mn0_r]
    set values [run pair.spice [dict create model [lindex $card 0] \
        length [parameter $card L]]]
    foreach key {dvth_mv dvgs_mv} {
        if {![dict exists $values $key]} {
            bad "missing $key"
        }
        puts "$key = [figures::number [dict get $values $key] $key]"
    }
}

# Figures of each corner from the logs of a signoff sim run, because its
# printed lines leave figures out
proc kit::run_rows {folder bench log} {
    variable corners
    set rows {}
    foreach corner $corners {
        dict set rows $corner [log_values \
            [variant::read_text [file join $folder spec $bench $corner $log]]]
    }
    return $rows
}

# A generated table: a comment line, a heading and one line per corner
proc kit::table_text {title rows columns} {
    variable corners
    set lines [list "# $title" "corner [join $columns]"]
    foreach corner $corners {
        if {![dict exists $rows $corner]} {
            bad "no figures for $corner"
        }
        set cells [list $corner]
        foreach column $columns {
            if {![dict exists $rows $corner $column]} {
                bad "$corner: no figure $column"
            }
            set value [dict get $rows $corner $column]
            lappend cells [format %.6g [figures::number $value "$corner $column"]]
        }
        lappend lines [join $cells]
    }
    return [join $lines \n]\n
}

# A table that table_text wrote, as a dict corner -> figure -> value
proc kit::read_table {path} {
    set lines [split [variant::read_text $path] \n]
    if {![string match "# generated*" [lindex $lines 0]]} {
        bad "$path is not a generated table"
    }
    set heading [regexp -all -inline {\S+} [lindex $lines 1]]
    if {[lindex $heading 0] ne "corner" || [llength $heading] < 2} {
        bad "$path: no heading"
    }
    set rows {}
    foreach row [lrange [figures::read_rows $path [llength $heading]] 1 end] {
        set fields [lindex $row 1]
        set corner [lindex $fields 0]
        foreach column [lrange $heading 1 end] value [lrange $fields 1 end] {
            dict set rows $corner $column [figures::number $value "$path $corner $column"]
        }
    }
    if {![dict size $rows]} {
        bad "$path has no corners"
    }
    return $rows
}

proc kit::table {} {
    variable root
    variable kit_figures
    variable block_figures
    cd $root
    set config model/equation.toml
    foreach {bench columns log file} [list kit $kit_figures command.log kit_values.txt \
            steps $block_figures run.log block_values.txt] {
        set folder build/study/equation/$bench
        if {[catch {exec signoff sim $config $bench --schematic --out $folder 2>@1} output]} {
            puts $output
            bad "signoff sim $config $bench failed"
        }
        set rows [run_rows $folder $bench $log]
        set title "generated by tclsh model/kit.tcl table from signoff sim $config $bench --schematic"
        variant::write_text [file join $root model $file] [table_text $title $rows $columns]
        puts "model/$file written"
    }
}

proc kit::main {arguments} {
    try {
        switch -- $arguments {
            measure { measure }
            pair { pair }
            table { table }
            default { bad "usage: tclsh model/kit.tcl measure|pair|table" }
        }
    } on error {message options} {
        bad_input $options $message kit
    }
    return 0
}

if {[info exists argv0] && [file tail $argv0] eq "kit.tcl"} {
    exit [kit::main $argv]
}
